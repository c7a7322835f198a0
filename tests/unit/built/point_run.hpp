#pragma once

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>

#include <stdlib.h>

#include "deck/deck.hpp"
#include "fragment.hpp"
#include "liberty/liberty.hpp"

namespace built {

namespace fs = std::filesystem;

class TemporaryFolder {
 public:
  TemporaryFolder() {
    auto pattern = (fs::temp_directory_path() / "sm_built_XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a folder from " + pattern);
    path_ = pattern;
  }
  ~TemporaryFolder() {
    std::error_code error;
    fs::remove_all(path_, error);
  }
  const fs::path &path() const { return path_; }

 private:
  fs::path path_;
};

inline void write_text(const fs::path &path, const std::string &text) {
  std::ofstream file(path);
  file << text;
  if (!file) throw std::runtime_error("cannot write " + path.string());
}

// name = value lines printed by .meas
inline std::map<std::string, double> measures(const std::string &log) {
  static const std::regex line(R"(^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)(\s|$))", std::regex::icase);
  std::map<std::string, double> out;
  std::istringstream lines(log);
  std::string text;
  std::smatch match;
  while (std::getline(lines, text))
    if (std::regex_search(text, match, line)) {
      auto name = match[1].str();
      std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
      if (auto value = number(match[2].str())) out[name] = *value;
    }
  return out;
}

// sm_inv_2 at tt at one point, by the hand-written deck of tests/cases/built; exit status and log
inline std::pair<int, std::string> run_point(const std::string &slew_ns, const std::string &load_pf) {
  TemporaryFolder folder;
  auto combined = sm::deck::expand_environment("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
  write_text(folder.path() / "models.sp", sm::deck::model_lines(combined, "tt"));
  write_text(folder.path() / "point.sp", ".param slew_ns=" + slew_ns + " load_pf=" + load_pf + "\n");
  fs::copy_file(kSourceDir + "/cells/sm_inv_2.spice", folder.path() / "sm_inv_2.spice");
  fs::copy_file(kSourceDir + "/tests/cases/built/sm_inv_2_point.sp", folder.path() / "sm_inv_2_point.sp");
  auto command = "cd '" + folder.path().string() + "' && ngspice -b sm_inv_2_point.sp > run.log 2>&1";
  int status = std::system(command.c_str());
  return {status, sm::deck::read_text((folder.path() / "run.log").string())};
}

// a deck of tests/cases whose PDK_ROOT and CELLS stand for the kit and the cells folder, run in a
// folder of its own with the kit's init; exit status and log
inline std::pair<int, std::string> run_case(const std::string &relative_path) {
  TemporaryFolder folder;
  auto pdk = sm::deck::expand_environment("$PDK_ROOT");
  auto deck = sm::deck::read_text(kSourceDir + "/" + relative_path);
  for (const auto &[from, to] : {std::pair<std::string, std::string>{"PDK_ROOT", pdk}, {"CELLS", kSourceDir + "/cells"}})
    for (auto at = deck.find(from); at != std::string::npos; at = deck.find(from, at + to.size()))
      deck.replace(at, from.size(), to);
  write_text(folder.path() / "case.sp", deck);
  fs::copy_file(pdk + "/sky130A/libs.tech/ngspice/spinit", folder.path() / ".spiceinit");
  auto command = "cd '" + folder.path().string() + "' && ngspice -b case.sp > run.log 2>&1";
  int status = std::system(command.c_str());
  return {status, sm::deck::read_text((folder.path() / "run.log").string())};
}

// index of a grid value that a deck printed to seven significant digits, or the grid's size
inline std::size_t grid_index(const std::vector<double> &grid, double value) {
  for (std::size_t i = 0; i < grid.size(); ++i)
    if (std::fabs(grid[i] - value) <= 1e-6 * value) return i;
  return grid.size();
}

// the first timing group of a cell's output whose related_pin is the pin, without a when condition
// when plain is set; nullptr when there is none
inline const sm::liberty::Group *timing_group(const sm::liberty::Group &library, const std::string &cell,
                                              const std::string &output, const std::string &related_pin,
                                              bool plain) {
  auto *cell_group = library.group("cell", cell);
  if (!cell_group) return nullptr;
  auto *pin = cell_group->group("pin", output);
  if (!pin) return nullptr;
  for (auto *group : pin->groups_of("timing")) {
    auto *related = group->attribute("related_pin");
    if (related && related->values.at(0) == related_pin && !(plain && group->attribute("when"))) return group;
  }
  return nullptr;
}

// a value of a table of that timing group at a grid point that a deck printed, in the library's units;
// nothing when the group, the table or the point is missing
inline std::optional<double> table_value(const sm::liberty::Group &library, const std::string &cell,
                                         const std::string &output, const std::string &related_pin, bool plain,
                                         const std::string &table_name, double slew, double load) {
  auto *timing = timing_group(library, cell, output, related_pin, plain);
  if (!timing) return std::nullopt;
  auto *group = timing->group(table_name);
  if (!group) return std::nullopt;
  auto table = sm::liberty::read_table(*group);
  auto i = grid_index(table.index_1, slew);
  auto j = grid_index(table.index_2, load);
  if (i >= table.index_1.size() || j >= table.index_2.size()) return std::nullopt;
  return table.at(i, j);
}

}  // namespace built
