#pragma once

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>

#include <stdlib.h>

#include "deck/deck.hpp"
#include "fragment.hpp"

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

}  // namespace built
