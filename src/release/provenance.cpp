#include "release/provenance.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <utility>

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "char/characterise.hpp"
#include "char/library.hpp"
#include "deck/deck.hpp"
#include "liberty/liberty.hpp"
#include "pool/pool.hpp"
#include "pool/process.hpp"

namespace sm::release {

namespace fs = std::filesystem;

namespace {

const std::string header = "cell,corner,input,sha256";

bool is_digest(const std::string &text) {
  return text.size() == 64 &&
         std::all_of(text.begin(), text.end(), [](char c) { return (c >= '0' && c <= '9') || (c >= 'a' && c <= 'f'); });
}

std::string describe(const ProvenanceRow &row) {
  return (row.cell == "*" ? std::string("every cell") : row.cell) + " at " +
         (row.corner == "*" ? std::string("every corner") : row.corner) + ": " + row.input;
}

// a field of the file holds no comma or line break, so that it splits back into the same four
void check_row(const ProvenanceRow &row) {
  for (const auto *field : {&row.cell, &row.corner, &row.input}) {
    if (field->empty()) throw std::runtime_error("provenance row " + describe(row) + " has an empty field");
    if (field->find_first_of(",\r\n") != std::string::npos)
      throw std::runtime_error("provenance row " + describe(row) + " has a field with a comma or a line break");
  }
  if (!is_digest(row.sha256))
    throw std::runtime_error("provenance row " + describe(row) + " has no SHA-256 of 64 lowercase hex digits: " + row.sha256);
}

bool star_first(const std::string &a, const std::string &b) {
  if (a == b) return false;
  if (a == "*") return true;
  if (b == "*") return false;
  return a < b;
}

bool row_before(const ProvenanceRow &a, const ProvenanceRow &b) {
  if (a.cell != b.cell) return star_first(a.cell, b.cell);
  if (a.corner != b.corner) return star_first(a.corner, b.corner);
  return a.input < b.input;
}

using RowKey = std::tuple<std::string, std::string, std::string>;

RowKey key_of(const ProvenanceRow &row) { return {row.cell, row.corner, row.input}; }

std::vector<std::string> csv_fields(const std::string &line) {
  std::vector<std::string> fields;
  std::size_t begin = 0;
  while (true) {
    auto comma = line.find(',', begin);
    fields.push_back(line.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin));
    if (comma == std::string::npos) return fields;
    begin = comma + 1;
  }
}

std::vector<std::string> lines_of(const std::string &text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

fs::path under(const fs::path &root, const std::string &path) {
  fs::path file = path;
  if (file.is_relative()) file = root / file;
  return file.lexically_normal();
}

std::string read_named(const fs::path &path, const std::string &what) {
  std::error_code error;
  if (!fs::is_regular_file(path, error)) throw std::runtime_error(what + " missing: " + path.string());
  return pool::read_text(path.string());
}

// a path relative to root when it lies below it
std::optional<fs::path> below(const fs::path &path, const fs::path &root) {
  auto relative = path.lexically_relative(root);
  if (relative.empty() || relative == "." || *relative.begin() == "..") return std::nullopt;
  return relative;
}

class Namer {
 public:
  Namer(fs::path project, fs::path pdk) : project_(std::move(project)), pdk_(std::move(pdk)) {}

  // a path under both roots takes the deeper one; a symbolic link is followed only when the path
  // lies under neither as written
  std::string name(const fs::path &path) const {
    for (bool canonical : {false, true}) {
      auto file = resolved(path, canonical);
      auto in_project = below(file, resolved(project_, canonical));
      auto in_pdk = below(file, resolved(pdk_, canonical));
      auto depth = [](const fs::path &relative) { return std::distance(relative.begin(), relative.end()); };
      if (in_pdk && (!in_project || depth(*in_pdk) <= depth(*in_project))) return "$PDK_ROOT/" + in_pdk->generic_string();
      if (in_project) return in_project->generic_string();
    }
    throw std::runtime_error(path.string() + " cannot be named portably, because it lies under neither the project root " +
                             project_.string() + " nor $PDK_ROOT " + pdk_.string());
  }

  std::string pdk_name(const fs::path &path) const {
    for (bool canonical : {false, true})
      if (auto relative = below(resolved(path, canonical), resolved(pdk_, canonical)))
        return "$PDK_ROOT/" + relative->generic_string();
    throw std::runtime_error(path.string() + " cannot be named portably, because it lies outside $PDK_ROOT " +
                             pdk_.string());
  }

 private:
  static fs::path resolved(const fs::path &path, bool canonical) {
    if (!canonical) return path.lexically_normal();
    std::error_code error;
    auto real = fs::weakly_canonical(path, error);
    return error ? path.lexically_normal() : real;
  }

  fs::path project_, pdk_;
};

class Rows {
 public:
  void add(const std::string &cell, const std::string &corner, const std::string &input, const std::string &sha256) {
    ProvenanceRow row{cell, corner, input, sha256};
    check_row(row);
    auto [found, added] = rows_.emplace(key_of(row), row);
    if (!added && found->second.sha256 != sha256)
      throw std::runtime_error("provenance row " + describe(row) + " is reached twice with different digests");
  }

  std::vector<ProvenanceRow> sorted() const {
    std::vector<ProvenanceRow> out;
    for (const auto &[key, row] : rows_) out.push_back(row);
    std::sort(out.begin(), out.end(), row_before);
    return out;
  }

 private:
  std::map<RowKey, ProvenanceRow> rows_;
};

// the parts of the library description that one cell's characterisation reads, serialised by
// toml++ so that comments, spacing and key order do not count
std::string description_text(const toml::table &root, const toml::table &cell, const std::string &side,
                             const std::string &path) {
  toml::table canonical;
  for (const auto &[key, node] : root) {
    if (node.is_table()) continue;
    if (auto array = node.as_array();
        array && std::any_of(array->begin(), array->end(), [](const toml::node &item) { return item.is_table(); }))
      continue;
    canonical.insert(key, node);
  }
  for (const auto &name : {std::string("deck"), side}) {
    auto table = root[name].as_table();
    if (!table) throw std::runtime_error(path + ": needs [" + name + "]");
    canonical.insert_or_assign(name, *table);
  }
  canonical.insert_or_assign("cell", cell);

  std::ostringstream text;
  text << toml::toml_formatter(canonical);
  return text.str();
}

const toml::table &cell_table(const toml::table &root, const std::string &key, const std::string &value,
                              const std::string &path) {
  if (auto cells = root["cell"].as_array())
    for (const auto &node : *cells)
      if (auto table = node.as_table(); table && (*table)[key].value<std::string>() == value) return *table;
  throw std::runtime_error(path + ": no [[cell]] with " + key + " = \"" + value + "\"");
}

}  // namespace

std::vector<ProvenanceRow> compute_provenance(const ProvenanceSetup &setup) {
  if (setup.project_root.empty() || setup.pdk_root.empty())
    throw std::runtime_error("provenance needs the project root and $PDK_ROOT");
  if (setup.ngspice_version.empty()) throw std::runtime_error("provenance needs the output of ngspice -v");
  auto project = fs::absolute(setup.project_root).lexically_normal();
  auto pdk = fs::absolute(setup.pdk_root).lexically_normal();
  Namer namer(project, pdk);
  Rows rows;
  auto file_digest = [&](const fs::path &path, const std::string &what) {
    return pool::sha256_hex(read_named(path, what));
  };

  // library description
  auto library_path = under(project, setup.library_path);
  read_named(library_path, "library description");
  auto library = character::read_library(library_path.string());
  toml::table root;
  try {
    root = toml::parse_file(library_path.string());
  } catch (const toml::parse_error &error) {
    throw std::runtime_error(library_path.string() + ": " + std::string(error.description()));
  }
  auto library_name = namer.name(library_path);

  std::vector<std::string> own_cells, twin_cells;
  for (const auto &cell : library.own) {
    own_cells.push_back(cell.name);
    const auto &table = cell_table(root, "name", cell.name, library_path.string());
    auto netlist = under(project, deck::expand_environment(table["netlist"].value_or(std::string())));
    rows.add(cell.name, "*", namer.name(netlist), file_digest(netlist, "netlist of " + cell.name));
    rows.add(cell.name, "*", library_name + " [" + cell.name + "]",
             pool::sha256_hex(description_text(root, table, "own", library_path.string())));
  }
  auto twin_netlist = under(project, library.twin_netlist);
  auto twin_netlist_digest = file_digest(twin_netlist, "netlist of the twins");
  for (const auto &twin : library.twins) {
    twin_cells.push_back(twin);
    const auto &table = cell_table(root, "twin", twin, library_path.string());
    rows.add(twin, "*", namer.name(twin_netlist), twin_netlist_digest);
    rows.add(twin, "*", library_name + " [" + twin + "]",
             pool::sha256_hex(description_text(root, table, "twins", library_path.string())));
  }

  // decks, ngspice and the characteriser
  for (const auto &deck : setup.deck_templates) {
    auto path = under(project, deck);
    rows.add("*", "*", namer.name(path), file_digest(path, "deck template"));
  }
  rows.add("*", "*", "ngspice -v", pool::sha256_hex(setup.ngspice_version));
  auto kit_init = under(project, setup.kit_init);
  rows.add("*", "*", namer.name(kit_init), file_digest(kit_init, "kit init file"));
  for (const auto &source : setup.sources) {
    auto path = under(project, source);
    std::error_code error;
    std::vector<fs::path> files;
    if (fs::is_directory(path, error)) {
      for (const auto &entry : fs::recursive_directory_iterator(path))
        if (entry.is_regular_file()) files.push_back(entry.path().lexically_normal());
      std::sort(files.begin(), files.end(),
                [](const fs::path &a, const fs::path &b) { return a.generic_string() < b.generic_string(); });
    } else if (fs::is_regular_file(path, error)) {
      files.push_back(path);
    } else {
      throw std::runtime_error("characteriser source missing: " + path.string());
    }
    for (const auto &file : files) rows.add("*", "*", namer.name(file), file_digest(file, "characteriser source"));
  }

  // reports, read once
  auto convergence_path = under(project, setup.convergence_report);
  auto kit_median_path = under(project, setup.kit_median_report);
  auto convergence_lines = lines_of(read_named(convergence_path, "convergence report"));
  auto kit_median_lines = lines_of(read_named(kit_median_path, "kit_median report"));
  auto refinement_lines = lines_of(read_named(under(project, setup.refinement_report), "refinement report"));

  auto combined = under(project, setup.combined_models);
  for (const auto &corner : setup.corners) {
    // model files of the corner's section
    auto section = character::process_section(corner);
    auto text = ".lib \"" + combined.string() + "\" " + section + "\n";
    for (const auto &file : pool::included_files(text, combined.parent_path().string(), "the models of corner " + corner))
      rows.add("*", corner, namer.name(file.path) + (file.section.empty() ? "" : " [" + file.section + "]"), file.sha256);

    // conventions, with the kit Liberty named under $PDK_ROOT
    auto conventions_path = under(project, setup.conventions_dir) / (corner + ".json");
    nlohmann::json conventions;
    try {
      conventions = nlohmann::json::parse(read_named(conventions_path, "conventions file"));
    } catch (const nlohmann::json::exception &error) {
      throw std::runtime_error(conventions_path.string() + ": " + error.what());
    }
    auto source = conventions.is_object() && conventions.contains("conventions") &&
                          conventions["conventions"].is_object() && conventions["conventions"].contains("source")
                      ? conventions["conventions"]["source"]
                      : nlohmann::json();
    if (!source.is_string() || source.get<std::string>().empty() || fs::path(source.get<std::string>()).is_relative())
      throw std::runtime_error(conventions_path.string() + ": conventions.source is no absolute path");
    conventions["conventions"]["source"] = namer.pdk_name(source.get<std::string>());
    rows.add("*", corner, "conventions " + corner, pool::sha256_hex(conventions.dump()));

    // cell groups of the committed libraries
    for (const auto &[library_name_of, cells] :
         {std::pair(library.own_library, own_cells), std::pair(library.twin_library, twin_cells)}) {
      auto path = under(project, setup.lib_dir) / (library_name_of + "__" + corner + ".lib");
      auto text = read_named(path, "Liberty library");
      auto header = text;
      for (const auto &[cell, group] : liberty::cell_group_texts(text, path.string())) {
        if (std::find(cells.begin(), cells.end(), cell) == cells.end())
          throw std::runtime_error(path.string() + " holds cell " + cell + ", which the library description does not list there");
        rows.add(cell, corner, "liberty group", pool::sha256_hex(group));
        header.erase(header.find(group), group.size());
      }

      // the header and whatever else lies outside the cell groups
      rows.add("*", corner, "liberty header " + library_name_of, pool::sha256_hex(header));
    }

    // report rows
    for (const auto &cells : {own_cells, twin_cells})
      for (const auto &cell : cells) {
        std::string convergence, kit_median;
        bool has_kit_median = false;
        for (const auto &line : convergence_lines) {
          auto fields = csv_fields(line);
          if (fields.size() >= 2 && fields[0] == cell && fields[1] == corner)
            convergence += (convergence.empty() ? "" : "\n") + line;
        }
        for (const auto &line : kit_median_lines) {
          auto fields = csv_fields(line);
          if (fields.size() >= 3 && fields[1] == cell && fields[2] == corner) {
            kit_median += (has_kit_median ? "\n" : "") + line;
            has_kit_median = true;
          }
        }
        std::string refinement;
        for (const auto &line : refinement_lines) {
          auto fields = csv_fields(line);
          if (fields.size() >= 3 && fields[1] == cell && fields[2] == corner)
            refinement += (refinement.empty() ? "" : "\n") + line;
        }
        rows.add(cell, corner, "convergence rows", pool::sha256_hex(convergence));
        rows.add(cell, corner, "refinement rows", pool::sha256_hex(refinement));
        if (has_kit_median) rows.add(cell, corner, "kit_median rows", pool::sha256_hex(kit_median));
      }
  }
  return rows.sorted();
}

std::string provenance_csv(const std::vector<ProvenanceRow> &rows) {
  auto sorted = rows;
  std::sort(sorted.begin(), sorted.end(), row_before);
  std::string text = header + "\n";
  for (std::size_t i = 0; i < sorted.size(); ++i) {
    check_row(sorted[i]);
    if (i > 0 && key_of(sorted[i]) == key_of(sorted[i - 1]))
      throw std::runtime_error("provenance row " + describe(sorted[i]) + " is given twice");
    text += sorted[i].cell + "," + sorted[i].corner + "," + sorted[i].input + "," + sorted[i].sha256 + "\n";
  }
  return text;
}

std::vector<ProvenanceRow> read_provenance(const std::string &path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw std::runtime_error("cannot read the release's provenance " + path);

  std::vector<ProvenanceRow> rows;
  std::map<RowKey, int> first_line;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    auto where = path + ":" + std::to_string(number) + ": ";
    if (number == 1) {
      if (line != header) throw std::runtime_error(where + "the header must be " + header);
      continue;
    }
    auto fields = csv_fields(line);
    if (fields.size() != 4)
      throw std::runtime_error(where + std::to_string(fields.size()) + " fields where cell, corner, input and sha256 belong");
    ProvenanceRow row{fields[0], fields[1], fields[2], fields[3]};
    try {
      check_row(row);
    } catch (const std::runtime_error &error) {
      throw std::runtime_error(where + error.what());
    }
    auto [found, added] = first_line.emplace(key_of(row), number);
    if (!added) throw std::runtime_error(where + describe(row) + " repeats line " + std::to_string(found->second));
    rows.push_back(row);
  }
  if (file.bad()) throw std::runtime_error("cannot read the release's provenance " + path);
  if (number == 0) throw std::runtime_error(path + ":1: the header must be " + header);
  return rows;
}

std::vector<std::string> provenance_failures(const std::vector<ProvenanceRow> &committed,
                                             const std::vector<ProvenanceRow> &now) {
  auto index = [](const std::vector<ProvenanceRow> &rows, const std::string &which) {
    std::map<RowKey, const ProvenanceRow *> out;
    for (const auto &row : rows)
      if (!out.emplace(key_of(row), &row).second)
        throw std::runtime_error(which + " provenance holds " + describe(row) + " twice");
    return out;
  };
  auto committed_rows = index(committed, "the release's");
  auto now_rows = index(now, "the recomputed");

  std::vector<ProvenanceRow> order;
  for (const auto &[key, row] : now_rows) order.push_back(*row);
  for (const auto &[key, row] : committed_rows)
    if (!now_rows.count(key)) order.push_back(*row);
  std::sort(order.begin(), order.end(), row_before);

  std::vector<std::string> failures;
  for (const auto &row : order) {
    auto key = key_of(row);
    auto in_release = committed_rows.find(key);
    auto recomputed = now_rows.find(key);
    if (in_release == committed_rows.end())
      failures.push_back(describe(row) + " is not in the release's provenance");
    else if (recomputed == now_rows.end())
      failures.push_back(describe(row) + " is in the release's provenance but no longer an input");
    else if (in_release->second->sha256 != recomputed->second->sha256)
      failures.push_back(describe(row) + " differs from the release");
  }
  return failures;
}

}  // namespace sm::release
