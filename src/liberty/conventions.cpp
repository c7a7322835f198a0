#include <fstream>

#include "liberty/liberty.hpp"

namespace sm::liberty {

std::string kit_liberty_path(const std::string &kit, const std::string &corner, const std::string &pdk_root) {
  if (kit != "sky130hd") throw LibertyError("unknown kit '" + kit + "' (known: sky130hd)");
  if (pdk_root.empty()) throw LibertyError("no PDK root given for kit " + kit);
  if (corner.empty()) throw LibertyError("no corner given for kit " + kit);

  std::string path = pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
  if (!std::ifstream(path)) throw LibertyError("kit Liberty file not found: " + path);
  return path;
}

namespace {

std::string where(const Group &group) {
  return (group.source.empty() ? std::string("library") : group.source) + ":" + std::to_string(group.line);
}

const Attribute &simple(const Group &group, const std::string &name) {
  const Attribute *attribute = group.attribute(name);
  if (!attribute) throw LibertyError(where(group) + ": " + group.type + " has no " + name);
  if (attribute->complex || attribute->values.size() != 1) {
    throw LibertyError(where(group) + ": " + name + " is not a simple attribute");
  }
  return *attribute;
}

std::string text(const Group &group, const std::string &name) {
  return simple(group, name).values[0];
}

double number(const Group &group, const std::string &name) {
  const Attribute &attribute = simple(group, name);
  std::vector<double> numbers;
  try {
    numbers = parse_numbers(attribute.values[0]);
  } catch (const LibertyError &error) {
    throw LibertyError(where(group) + ": " + name + " at line " + std::to_string(attribute.line) + ": " +
                       error.what());
  }
  if (numbers.size() != 1) throw LibertyError(where(group) + ": " + name + " is not one number");
  return numbers[0];
}

std::string cell_prefix(const std::string &library_name) {
  std::size_t split = library_name.find("__");
  return split == std::string::npos ? std::string() : library_name.substr(0, split + 2);
}

table::Grid twin_grid(const Group &library, const std::string &twin) {
  const Group *cell = library.group("cell", twin);
  if (!cell) {
    std::string prefix = cell_prefix(library.args.empty() ? std::string() : library.args[0]);
    if (!prefix.empty()) cell = library.group("cell", prefix + twin);
  }
  if (!cell) throw LibertyError(where(library) + ": twin cell " + twin + " is not in the kit library");

  const Group *output = nullptr;
  for (const Group *pin : cell->groups_of("pin")) {
    const Attribute *direction = pin->attribute("direction");
    if (direction && !direction->values.empty() && direction->values[0] == "output") {
      output = pin;
      break;
    }
  }
  if (!output) throw LibertyError(where(library) + ": twin cell " + twin + " has no output pin");

  for (const Group *timing : output->groups_of("timing")) {
    if (const Group *cell_rise = timing->group("cell_rise")) {
      table::Table table = read_table(*cell_rise);
      return table::Grid{table.index_1, table.index_2};
    }
  }
  throw LibertyError(where(library) + ": twin cell " + twin + " has no cell_rise table on pin " +
                     (output->args.empty() ? std::string("?") : output->args[0]));
}

}  // namespace

std::string text_of(const Group &group, const std::string &name) {
  const Attribute *attribute = group.attribute(name);
  return attribute && !attribute->values.empty() ? attribute->values[0] : std::string();
}

double number_of(const Group &group, const std::string &name) { return number(group, name); }

Conventions read_conventions(const Group &kit_library, const std::string &kit, const std::string &corner,
                             const std::vector<std::string> &twins) {
  const Group &library = kit_library;
  if (library.type != "library" || library.args.empty()) {
    throw LibertyError(where(library) + ": expected a library group, found " + library.type);
  }

  Conventions conventions;
  conventions.kit = kit;
  conventions.corner = corner;
  conventions.kit_library = library.args[0];
  conventions.source = library.source;

  // units
  conventions.delay_model = text(library, "delay_model");
  conventions.time_unit = text(library, "time_unit");
  conventions.voltage_unit = text(library, "voltage_unit");
  conventions.current_unit = text(library, "current_unit");
  conventions.pulling_resistance_unit = text(library, "pulling_resistance_unit");
  conventions.leakage_power_unit = text(library, "leakage_power_unit");

  const Attribute *load_unit = library.attribute("capacitive_load_unit");
  if (!load_unit) throw LibertyError(where(library) + ": library has no capacitive_load_unit");
  if (!load_unit->complex || load_unit->values.size() != 2) {
    throw LibertyError(where(library) + ": capacitive_load_unit at line " + std::to_string(load_unit->line) +
                       " does not have two arguments");
  }
  std::vector<double> load_value = parse_numbers(load_unit->values[0]);
  if (load_value.size() != 1) throw LibertyError(where(library) + ": capacitive_load_unit value is not one number");
  conventions.capacitive_load_value = load_value[0];
  conventions.capacitive_load_unit = load_unit->values[1];

  // thresholds
  conventions.input_threshold_pct_rise = number(library, "input_threshold_pct_rise");
  conventions.input_threshold_pct_fall = number(library, "input_threshold_pct_fall");
  conventions.output_threshold_pct_rise = number(library, "output_threshold_pct_rise");
  conventions.output_threshold_pct_fall = number(library, "output_threshold_pct_fall");
  conventions.slew_lower_threshold_pct_rise = number(library, "slew_lower_threshold_pct_rise");
  conventions.slew_lower_threshold_pct_fall = number(library, "slew_lower_threshold_pct_fall");
  conventions.slew_upper_threshold_pct_rise = number(library, "slew_upper_threshold_pct_rise");
  conventions.slew_upper_threshold_pct_fall = number(library, "slew_upper_threshold_pct_fall");
  conventions.slew_derate_from_library = number(library, "slew_derate_from_library");

  // nominal values and defaults
  conventions.nom_process = number(library, "nom_process");
  conventions.nom_temperature = number(library, "nom_temperature");
  conventions.nom_voltage = number(library, "nom_voltage");
  conventions.default_max_transition = number(library, "default_max_transition");
  conventions.default_input_pin_cap = number(library, "default_input_pin_cap");
  conventions.default_output_pin_cap = number(library, "default_output_pin_cap");
  conventions.default_inout_pin_cap = number(library, "default_inout_pin_cap");
  conventions.default_fanout_load = number(library, "default_fanout_load");
  conventions.default_leakage_power_density = number(library, "default_leakage_power_density");
  conventions.default_cell_leakage_power = number(library, "default_cell_leakage_power");

  // operating conditions
  conventions.operating_conditions = text(library, "default_operating_conditions");
  const Group *conditions = library.group("operating_conditions", conventions.operating_conditions);
  if (!conditions) {
    throw LibertyError(where(library) + ": no operating_conditions group named " + conventions.operating_conditions);
  }
  conventions.oc_process = number(*conditions, "process");
  conventions.oc_voltage = number(*conditions, "voltage");
  conventions.oc_temperature = number(*conditions, "temperature");
  conventions.oc_tree_type = text(*conditions, "tree_type");

  // voltage map
  for (const auto &attribute : library.attributes) {
    if (attribute.name != "voltage_map") continue;
    if (!attribute.complex || attribute.values.size() != 2) {
      throw LibertyError(where(library) + ": voltage_map at line " + std::to_string(attribute.line) +
                         " does not have two arguments");
    }
    std::vector<double> voltage = parse_numbers(attribute.values[1]);
    if (voltage.size() != 1) {
      throw LibertyError(where(library) + ": voltage_map at line " + std::to_string(attribute.line) +
                         " does not give one voltage");
    }
    conventions.voltage_map[attribute.values[0]] = voltage[0];
  }
  for (const char *supply : {"VPWR", "VGND", "VPB", "VNB"}) {
    if (!conventions.voltage_map.count(supply)) {
      throw LibertyError(where(library) + ": library has no voltage_map for " + supply);
    }
  }

  for (const auto &twin : twins) conventions.grids[twin] = twin_grid(library, twin);
  return conventions;
}

nlohmann::json to_json(const Conventions &conventions) {
  nlohmann::json json;
  json["kit"] = conventions.kit;
  json["corner"] = conventions.corner;
  json["kit_library"] = conventions.kit_library;
  json["source"] = conventions.source;
  json["delay_model"] = conventions.delay_model;
  json["time_unit"] = conventions.time_unit;
  json["voltage_unit"] = conventions.voltage_unit;
  json["current_unit"] = conventions.current_unit;
  json["pulling_resistance_unit"] = conventions.pulling_resistance_unit;
  json["leakage_power_unit"] = conventions.leakage_power_unit;
  json["capacitive_load_value"] = conventions.capacitive_load_value;
  json["capacitive_load_unit"] = conventions.capacitive_load_unit;
  json["input_threshold_pct_rise"] = conventions.input_threshold_pct_rise;
  json["input_threshold_pct_fall"] = conventions.input_threshold_pct_fall;
  json["output_threshold_pct_rise"] = conventions.output_threshold_pct_rise;
  json["output_threshold_pct_fall"] = conventions.output_threshold_pct_fall;
  json["slew_lower_threshold_pct_rise"] = conventions.slew_lower_threshold_pct_rise;
  json["slew_lower_threshold_pct_fall"] = conventions.slew_lower_threshold_pct_fall;
  json["slew_upper_threshold_pct_rise"] = conventions.slew_upper_threshold_pct_rise;
  json["slew_upper_threshold_pct_fall"] = conventions.slew_upper_threshold_pct_fall;
  json["slew_derate_from_library"] = conventions.slew_derate_from_library;
  json["nom_process"] = conventions.nom_process;
  json["nom_temperature"] = conventions.nom_temperature;
  json["nom_voltage"] = conventions.nom_voltage;
  json["default_max_transition"] = conventions.default_max_transition;
  json["default_input_pin_cap"] = conventions.default_input_pin_cap;
  json["default_output_pin_cap"] = conventions.default_output_pin_cap;
  json["default_inout_pin_cap"] = conventions.default_inout_pin_cap;
  json["default_fanout_load"] = conventions.default_fanout_load;
  json["default_leakage_power_density"] = conventions.default_leakage_power_density;
  json["default_cell_leakage_power"] = conventions.default_cell_leakage_power;
  json["operating_conditions"] = conventions.operating_conditions;
  json["oc_process"] = conventions.oc_process;
  json["oc_voltage"] = conventions.oc_voltage;
  json["oc_temperature"] = conventions.oc_temperature;
  json["oc_tree_type"] = conventions.oc_tree_type;
  json["voltage_map"] = conventions.voltage_map;

  nlohmann::json grids = nlohmann::json::object();
  for (const auto &[twin, grid] : conventions.grids) grids[twin] = {{"slews", grid.slews}, {"loads", grid.loads}};
  json["grids"] = grids;
  return json;
}

namespace {

const nlohmann::json &key(const nlohmann::json &json, const std::string &name, const std::string &within) {
  if (!json.is_object() || !json.contains(name)) {
    throw LibertyError("conventions json" + within + " has no key " + name);
  }
  return json.at(name);
}

template <typename T>
void take(const nlohmann::json &json, const std::string &name, T &field, const std::string &within = "") {
  try {
    field = key(json, name, within).get<T>();
  } catch (const nlohmann::json::exception &error) {
    throw LibertyError("conventions json" + within + " key " + name + ": " + error.what());
  }
}

}  // namespace

Conventions conventions_from_json(const nlohmann::json &json) {
  Conventions conventions;
  take(json, "kit", conventions.kit);
  take(json, "corner", conventions.corner);
  take(json, "kit_library", conventions.kit_library);
  take(json, "source", conventions.source);
  take(json, "delay_model", conventions.delay_model);
  take(json, "time_unit", conventions.time_unit);
  take(json, "voltage_unit", conventions.voltage_unit);
  take(json, "current_unit", conventions.current_unit);
  take(json, "pulling_resistance_unit", conventions.pulling_resistance_unit);
  take(json, "leakage_power_unit", conventions.leakage_power_unit);
  take(json, "capacitive_load_value", conventions.capacitive_load_value);
  take(json, "capacitive_load_unit", conventions.capacitive_load_unit);
  take(json, "input_threshold_pct_rise", conventions.input_threshold_pct_rise);
  take(json, "input_threshold_pct_fall", conventions.input_threshold_pct_fall);
  take(json, "output_threshold_pct_rise", conventions.output_threshold_pct_rise);
  take(json, "output_threshold_pct_fall", conventions.output_threshold_pct_fall);
  take(json, "slew_lower_threshold_pct_rise", conventions.slew_lower_threshold_pct_rise);
  take(json, "slew_lower_threshold_pct_fall", conventions.slew_lower_threshold_pct_fall);
  take(json, "slew_upper_threshold_pct_rise", conventions.slew_upper_threshold_pct_rise);
  take(json, "slew_upper_threshold_pct_fall", conventions.slew_upper_threshold_pct_fall);
  take(json, "slew_derate_from_library", conventions.slew_derate_from_library);
  take(json, "nom_process", conventions.nom_process);
  take(json, "nom_temperature", conventions.nom_temperature);
  take(json, "nom_voltage", conventions.nom_voltage);
  take(json, "default_max_transition", conventions.default_max_transition);
  take(json, "default_input_pin_cap", conventions.default_input_pin_cap);
  take(json, "default_output_pin_cap", conventions.default_output_pin_cap);
  take(json, "default_inout_pin_cap", conventions.default_inout_pin_cap);
  take(json, "default_fanout_load", conventions.default_fanout_load);
  take(json, "default_leakage_power_density", conventions.default_leakage_power_density);
  take(json, "default_cell_leakage_power", conventions.default_cell_leakage_power);
  take(json, "operating_conditions", conventions.operating_conditions);
  take(json, "oc_process", conventions.oc_process);
  take(json, "oc_voltage", conventions.oc_voltage);
  take(json, "oc_temperature", conventions.oc_temperature);
  take(json, "oc_tree_type", conventions.oc_tree_type);
  take(json, "voltage_map", conventions.voltage_map);

  const nlohmann::json &grids = key(json, "grids", "");
  if (!grids.is_object()) throw LibertyError("conventions json key grids is not an object");
  for (const auto &[twin, grid] : grids.items()) {
    std::string within = " grid " + twin;
    take(grid, "slews", conventions.grids[twin].slews, within);
    take(grid, "loads", conventions.grids[twin].loads, within);
  }
  return conventions;
}

}  // namespace sm::liberty
