#include "char/library.hpp"

#include <algorithm>
#include <filesystem>

#include <toml++/toml.hpp>

#include "arcs/arcs.hpp"
#include "deck/deck.hpp"
#include "liberty/liberty.hpp"

namespace sm::character {

namespace {

template <typename T>
T required(const toml::table &table, const std::string &key, const std::string &where) {
  auto value = table[key].value<T>();
  if (!value) throw SpecError(where + ": missing or mistyped key " + key);
  return *value;
}

std::vector<std::string> strings(const toml::table &table, const std::string &key, const std::string &where) {
  auto array = table[key].as_array();
  if (!array) throw SpecError(where + ": missing list " + key);
  std::vector<std::string> out;
  for (const auto &item : *array) {
    auto text = item.value<std::string>();
    if (!text) throw SpecError(where + ": " + key + " holds a non-string");
    out.push_back(*text);
  }
  return out;
}

void check_functions(const CellSpec &cell) {
  for (const auto &[output, function] : cell.functions) {
    try {
      arcs::find_arcs(output, function, cell.inputs);
    } catch (const arcs::FunctionError &error) {
      throw SpecError("cell " + cell.name + ", output " + output + ": " + error.what());
    }
  }
}

// a cell's own value, or the [deck] default
double bound(const toml::table &cell, const toml::table &defaults, const std::string &key, const std::string &where) {
  auto own = cell[key].value<double>();
  if (own) return *own;
  return required<double>(defaults, key, where + " (no default in [deck])");
}

void read_bounds(CellSpec &cell, const toml::table &table, const toml::table &defaults, const std::string &where) {
  cell.settle_ns = bound(table, defaults, "settle_ns", where);
  cell.settle_kohm = bound(table, defaults, "settle_kohm", where);
  cell.edge_kohm = bound(table, defaults, "edge_kohm", where);
  cell.edge_gain = bound(table, defaults, "edge_gain", where);
  if (!(cell.settle_kohm > 0) || !(cell.edge_kohm > 0) || cell.edge_kohm > cell.settle_kohm)
    throw SpecError(where + ": needs 0 < edge_kohm <= settle_kohm");
  if (!(cell.edge_gain >= 1)) throw SpecError(where + ": edge_gain must be at least 1");
  if (!(cell.settle_ns > 0)) throw SpecError(where + ": settle_ns must be above zero");
}

}  // namespace

LibrarySpec read_library(const std::string &path) {
  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error &error) {
    throw SpecError(path + ": " + std::string(error.description()));
  }

  LibrarySpec library;
  auto own = root["own"].as_table();
  auto twins = root["twins"].as_table();
  auto deck = root["deck"].as_table();
  if (!own || !twins || !deck) throw SpecError(path + ": needs [own], [twins] and [deck]");
  library.own_library = required<std::string>(*own, "library", path + " [own]");
  library.twin_library = required<std::string>(*twins, "library", path + " [twins]");
  library.twin_netlist = deck::expand_environment(required<std::string>(*twins, "netlist", path + " [twins]"));
  library.twins = strings(*twins, "cells", path + " [twins]");
  auto defaults = *deck;

  auto cells = root["cell"].as_array();
  if (!cells) throw SpecError(path + ": no [[cell]]");
  for (const auto &node : *cells) {
    auto table = node.as_table();
    if (!table) throw SpecError(path + ": [[cell]] is not a table");
    CellSpec cell;
    cell.name = required<std::string>(*table, "name", path + " [[cell]]");
    auto where = path + " cell " + cell.name;
    cell.library = library.own_library;
    cell.netlist = std::filesystem::absolute(deck::expand_environment(required<std::string>(*table, "netlist", where)))
                       .lexically_normal()
                       .string();
    cell.area = required<double>(*table, "area", where);
    cell.twin = required<std::string>(*table, "twin", where);
    read_bounds(cell, *table, defaults, where);
    auto pins = strings(*table, "pins", where);
    auto functions = (*table)["function"].as_table();
    if (!functions) throw SpecError(where + ": missing table function");
    for (const auto &[output, value] : *functions) {
      auto text = value.value<std::string>();
      if (!text) throw SpecError(where + ": function of " + std::string(output.str()) + " is not a string");
      cell.functions[std::string(output.str())] = *text;
    }
    for (const auto &pin : pins)
      (cell.functions.count(pin) ? cell.outputs : cell.inputs).push_back(pin);
    for (const auto &[output, function] : cell.functions)
      if (std::find(pins.begin(), pins.end(), output) == pins.end())
        throw SpecError(where + ": function for " + output + ", which is not among its pins");
    if (std::find(library.twins.begin(), library.twins.end(), cell.twin) == library.twins.end())
      throw SpecError(where + ": twin " + cell.twin + " is not among [twins] cells");
    check_functions(cell);
    library.own.push_back(cell);
  }
  return library;
}

nlohmann::json twin_descriptions(const std::string &kit_liberty_path, const std::vector<std::string> &twins) {
  auto kit = liberty::parse_file(kit_liberty_path);
  nlohmann::json out = nlohmann::json::object();
  for (const auto &name : twins) {
    auto cell = kit.group("cell", name);
    if (!cell) throw SpecError("kit library " + kit_liberty_path + " has no cell " + name);
    auto area = cell->attribute("area");
    if (!area || area->values.empty()) throw SpecError("kit cell " + name + " has no area");
    nlohmann::json description;
    description["area"] = std::stod(area->values[0]);
    description["inputs"] = nlohmann::json::array();
    description["functions"] = nlohmann::json::object();
    for (const auto *pin : cell->groups_of("pin")) {
      auto direction = pin->attribute("direction");
      if (!direction || direction->values.empty() || pin->args.empty())
        throw SpecError("kit cell " + name + " has a pin without a direction");
      const auto &pin_name = pin->args[0];
      if (direction->values[0] == "input") {
        description["inputs"].push_back(pin_name);
      } else if (direction->values[0] == "output") {
        auto function = pin->attribute("function");
        if (!function || function->values.empty())
          throw SpecError("kit cell " + name + " output " + pin_name + " has no function");
        description["functions"][pin_name] = function->values[0];
      } else {
        throw SpecError("kit cell " + name + " pin " + pin_name + " is " + direction->values[0]);
      }
    }
    out[name] = description;
  }
  return out;
}

CellSpec find_cell(const LibrarySpec &library, const nlohmann::json &twin_json, const std::string &name) {
  for (const auto &cell : library.own)
    if (cell.name == name) return cell;
  if (std::find(library.twins.begin(), library.twins.end(), name) == library.twins.end())
    throw SpecError("no cell " + name + " in the library description");
  if (!twin_json.contains(name)) throw SpecError("conventions hold no description of twin " + name);
  const auto &description = twin_json.at(name);
  CellSpec cell;
  cell.name = name;
  cell.library = library.twin_library;
  cell.netlist = library.twin_netlist;
  cell.area = description.at("area").get<double>();
  cell.inputs = description.at("inputs").get<std::vector<std::string>>();
  for (const auto &[output, function] : description.at("functions").items()) {
    cell.outputs.push_back(output);
    cell.functions[output] = function.get<std::string>();
  }
  cell.twin = name;
  cell.is_twin = true;
  const CellSpec *own = nullptr;
  for (const auto &candidate : library.own)
    if (candidate.twin == name) own = &candidate;
  if (!own) throw SpecError("twin " + name + " is the twin of no own cell, so it has no deck bounds");
  cell.settle_ns = own->settle_ns;
  cell.settle_kohm = own->settle_kohm;
  cell.edge_kohm = own->edge_kohm;
  cell.edge_gain = own->edge_gain;
  check_functions(cell);
  return cell;
}

}  // namespace sm::character
