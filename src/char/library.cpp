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
  for (const auto &[pin, conditions] : cell.conditions)
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
      throw SpecError("cell " + cell.name + ": when conditions for " + pin + ", which is not an input");
  for (const auto &[output, function] : cell.functions) {
    try {
      cell_arcs(cell, output);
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
  if (twins->contains("cells"))
    throw SpecError(path + ": [twins] lists no cells, because each cell names its own twin");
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
    cell.pull_kohm = defaults["pull_kohm"].value<double>().value_or(0);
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
    if (auto three_state = (*table)["three_state"]; three_state) {
      auto expressions = three_state.as_table();
      if (!expressions) throw SpecError(where + ": three_state is not a table of outputs");
      for (const auto &[output, value] : *expressions) {
        auto text = value.value<std::string>();
        if (!text || !cell.functions.count(std::string(output.str())))
          throw SpecError(where + ": three_state of " + std::string(output.str()) + " is not an output's string");
        cell.three_states[std::string(output.str())] = *text;
      }
    }
    if (auto when = (*table)["when"]; when) {
      auto conditions = when.as_table();
      if (!conditions) throw SpecError(where + ": when is not a table of pins");
      for (const auto &[pin, list] : *conditions) {
        auto array = list.as_array();
        if (!array || array->empty()) throw SpecError(where + ": when of " + std::string(pin.str()) + " is no list");
        for (const auto &item : *array) {
          auto text = item.value<std::string>();
          if (!text) throw SpecError(where + ": when of " + std::string(pin.str()) + " holds a non-string");
          cell.conditions[std::string(pin.str())].push_back(*text);
        }
      }
    }
    for (const auto &[output, function] : cell.functions)
      if (std::find(pins.begin(), pins.end(), output) == pins.end())
        throw SpecError(where + ": function for " + output + ", which is not among its pins");
    for (const auto &other : library.own)
      if (other.name == cell.name || other.twin == cell.twin)
        throw SpecError(where + ": " + (other.name == cell.name ? "the name" : "twin " + cell.twin) +
                        " is entered twice");
    if (!cell.three_states.empty() && !(cell.pull_kohm > 0))
      throw SpecError(where + ": a three-state cell needs pull_kohm above zero in [deck]");
    library.twins.push_back(cell.twin);
    check_functions(cell);
    library.own.push_back(cell);
  }

  if (auto sample = root["sample"]; sample) {
    auto corners = sample.as_table();
    if (!corners) throw SpecError(path + ": [sample] is not a table of corners");
    for (const auto &[corner, list] : *corners) {
      auto where = path + " [sample] " + std::string(corner.str());
      auto array = list.as_array();
      if (!array) throw SpecError(where + ": is not a list of cells");
      auto &names = library.sample[std::string(corner.str())];
      for (const auto &item : *array) {
        auto name = item.value<std::string>();
        if (!name) throw SpecError(where + ": holds a non-string");
        bool own = std::any_of(library.own.begin(), library.own.end(), [&](const CellSpec &cell) { return cell.name == *name; });
        if (!own) throw SpecError(where + ": " + *name + " is not an own cell");
        if (std::find(names.begin(), names.end(), *name) != names.end())
          throw SpecError(where + ": " + *name + " is entered twice");
        names.push_back(*name);
      }
    }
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
        if (auto three_state = pin->attribute("three_state"); three_state && !three_state->values.empty()) {
          auto capacitance = pin->attribute("capacitance");
          if (!capacitance || capacitance->values.empty())
            throw SpecError("kit cell " + name + " three-state output " + pin_name + " has no capacitance");
          description["three_state"][pin_name] = three_state->values[0];
          description["capacitance"][pin_name] = std::stod(capacitance->values[0]);
        }
        for (const auto *timing : pin->groups_of("timing")) {
          auto text = [&](const char *key) {
            auto attribute = timing->attribute(key);
            return attribute && !attribute->values.empty() ? attribute->values[0] : std::string();
          };
          if (text("related_pin").empty() || text("timing_sense").empty())
            throw SpecError("kit cell " + name + " output " + pin_name + " has a timing group without related_pin or timing_sense");
          description["timing"].push_back({{"output", pin_name},
                                           {"related_pin", text("related_pin")},
                                           {"timing_sense", text("timing_sense")},
                                           {"timing_type", text("timing_type")},
                                           {"when", text("when")},
                                           {"sdf_cond", text("sdf_cond")}});
        }
      } else {
        throw SpecError("kit cell " + name + " pin " + pin_name + " is " + direction->values[0]);
      }
    }
    out[name] = description;
  }
  return out;
}

CellSpec twin_cell(const nlohmann::json &description, const std::string &name) {
  CellSpec cell;
  cell.name = name;
  cell.twin = name;
  cell.is_twin = true;
  cell.area = description.at("area").get<double>();
  cell.inputs = description.at("inputs").get<std::vector<std::string>>();
  for (const auto &[output, function] : description.at("functions").items()) {
    cell.outputs.push_back(output);
    cell.functions[output] = function.get<std::string>();
  }
  if (description.contains("three_state"))
    for (const auto &[output, expression] : description.at("three_state").items()) {
      cell.three_states[output] = expression.get<std::string>();
      cell.kit_capacitance[output] = description.at("capacitance").at(output).get<double>();
    }
  if (!description.contains("timing") || !description.at("timing").is_array())
    throw SpecError("conventions hold no timing groups of twin " + name + "; make them again");
  for (const auto &group : description.at("timing")) {
    auto type = group.at("timing_type").get<std::string>();
    if (!type.empty() && type != "combinational" && type != "three_state_enable" && type != "three_state_disable")
      throw SpecError("twin " + name + " has a timing group of type " + type + ", which is not built");
    arcs::KitTiming timing;
    timing.output = group.at("output").get<std::string>();
    timing.related_pin = group.at("related_pin").get<std::string>();
    timing.type = type;
    timing.sense = group.at("timing_sense").get<std::string>();
    timing.when = group.at("when").get<std::string>();
    timing.sdf_cond = group.at("sdf_cond").get<std::string>();
    cell.kit_timings.push_back(timing);
  }
  return cell;
}

CellSpec find_cell(const LibrarySpec &library, const nlohmann::json &twin_json, const std::string &name) {
  for (const auto &cell : library.own)
    if (cell.name == name) return cell;
  if (std::find(library.twins.begin(), library.twins.end(), name) == library.twins.end())
    throw SpecError("no cell " + name + " in the library description");
  if (!twin_json.contains(name)) throw SpecError("conventions hold no description of twin " + name);
  auto cell = twin_cell(twin_json.at(name), name);
  cell.library = library.twin_library;
  cell.netlist = library.twin_netlist;
  const CellSpec *own = nullptr;
  for (const auto &candidate : library.own)
    if (candidate.twin == name) own = &candidate;
  if (!own) throw SpecError("twin " + name + " is the twin of no own cell, so it has no deck bounds");
  cell.settle_ns = own->settle_ns;
  cell.settle_kohm = own->settle_kohm;
  cell.edge_kohm = own->edge_kohm;
  cell.edge_gain = own->edge_gain;
  cell.pull_kohm = own->pull_kohm;
  if (!cell.three_states.empty() && !(cell.pull_kohm > 0))
    throw SpecError("twin " + name + " has a three-state output and the library description no pull_kohm");
  check_functions(cell);
  return cell;
}

std::vector<arcs::Arc> output_arcs(const CellSpec &cell, const std::string &output) {
  auto function = cell.functions.find(output);
  if (function == cell.functions.end()) throw SpecError("cell " + cell.name + " has no output " + output);
  auto three_state = cell.three_states.find(output);
  if (three_state == cell.three_states.end()) return arcs::find_arcs(output, function->second, cell.inputs);
  return arcs::find_three_state_arcs(output, function->second, three_state->second, cell.inputs);
}

std::vector<arcs::Arc> cell_arcs(const CellSpec &cell, const std::string &output) {
  auto found = output_arcs(cell, output);
  std::vector<arcs::Arc> out;

  if (cell.is_twin) {
    auto type_of = [](const arcs::KitTiming &timing) {
      return timing.type.empty() ? std::string("combinational") : timing.type;
    };
    for (const auto &timing : cell.kit_timings) {
      if (timing.output != output) continue;
      auto arc = std::find_if(found.begin(), found.end(), [&](const arcs::Arc &candidate) {
        return candidate.related_pin == timing.related_pin && arcs::liberty_name(candidate.type) == type_of(timing);
      });
      if (arc == found.end())
        throw arcs::FunctionError("the kit times " + timing.related_pin + " to " + output + " as " + type_of(timing) +
                                  ", which its function does not give");
      out.push_back(arcs::kit_arc(*arc, timing));
    }
    for (const auto &arc : found)
      if (std::none_of(out.begin(), out.end(), [&](const arcs::Arc &kit) {
            return kit.related_pin == arc.related_pin && kit.type == arc.type;
          }))
        throw arcs::FunctionError("the kit has no " + arcs::liberty_name(arc.type) + " timing group of " +
                                  arc.related_pin + " to " + output);
    return out;
  }

  for (const auto &arc : found) {
    auto conditions = cell.conditions.find(arc.related_pin);
    if (conditions != cell.conditions.end() && arc.type == arcs::TimingType::Combinational)
      for (auto &split : arcs::conditional_arcs(arc, conditions->second)) out.push_back(split);
    out.push_back(arc);
  }
  return out;
}

}  // namespace sm::character
