#include <algorithm>
#include <cctype>
#include <cstdio>
#include <regex>
#include <set>
#include <sstream>

#include "liberty/liberty.hpp"

namespace sm::liberty {

namespace {

std::string format(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.10g", value);
  return buffer;
}

std::string lower(std::string text) {
  for (auto &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// library time units per ns
double time_scale(const std::string &time_unit) {
  std::string unit = lower(time_unit);
  if (unit == "1ns") return 1.0;
  if (unit == "100ps") return 10.0;
  if (unit == "10ps") return 100.0;
  if (unit == "1ps") return 1000.0;
  throw LibertyError("unsupported time_unit '" + time_unit + "' (expected 1ns, 100ps, 10ps or 1ps)");
}

// library capacitance units per pF
double capacitance_scale(const Conventions &conventions) {
  std::string unit = lower(conventions.capacitive_load_unit);
  double picofarads = 0;
  if (unit == "pf") {
    picofarads = 1.0;
  } else if (unit == "ff") {
    picofarads = 1e-3;
  } else {
    throw LibertyError("unsupported capacitive_load_unit '" + conventions.capacitive_load_unit +
                       "' (expected pf or ff)");
  }
  if (!(conventions.capacitive_load_value > 0)) {
    throw LibertyError("capacitive_load_unit value " + format(conventions.capacitive_load_value) +
                       " is not positive");
  }
  return 1.0 / (conventions.capacitive_load_value * picofarads);
}

std::string list(const std::vector<double> &values, double scale) {
  std::string text;
  for (std::size_t i = 0; i < values.size(); ++i) {
    if (i) text += ", ";
    text += format(values[i] * scale);
  }
  return text;
}

std::string template_name(std::size_t rows, std::size_t columns) {
  return "del_1_" + std::to_string(rows) + "_" + std::to_string(columns);
}

void write_values(std::ostream &out, const std::string &indent, const std::vector<double> &values,
                  std::size_t rows, std::size_t columns, double scale) {
  out << indent << "values(";
  for (std::size_t i = 0; i < rows; ++i) {
    if (i) out << ", \\\n" << indent << "    ";
    std::vector<double> row(values.begin() + i * columns, values.begin() + (i + 1) * columns);
    out << '"' << list(row, scale) << '"';
  }
  out << ");\n";
}

void write_table(std::ostream &out, const std::string &type, const table::Table &table, double time,
                 double capacitance, const std::string &where) {
  std::size_t rows = table.index_1.size(), columns = table.index_2.size();
  if (rows == 0 || columns == 0) throw LibertyError(where + " " + type + " has an empty index");
  if (table.values.size() != rows * columns) {
    throw LibertyError(where + " " + type + " has " + std::to_string(table.values.size()) + " values for a " +
                       std::to_string(rows) + " by " + std::to_string(columns) + " table");
  }

  const std::string indent = "                    ";
  out << "                " << type << " (\"" << template_name(rows, columns) << "\") {\n";
  out << indent << "index_1(\"" << list(table.index_1, time) << "\");\n";
  out << indent << "index_2(\"" << list(table.index_2, capacitance) << "\");\n";
  write_values(out, indent, table.values, rows, columns, time);
  out << "                }\n";
}

std::string quoted(const std::string &text) { return "\"" + text + "\""; }

std::string receiver_template(std::size_t slews) { return "recv_1_" + std::to_string(slews); }

void write_receiver(std::ostream &out, const std::string &indent, const ReceiverModel &receiver, double time,
                    double capacitance, const std::string &where) {
  std::size_t count = receiver.slews.size();
  if (!std::is_sorted(receiver.slews.begin(), receiver.slews.end()) ||
      std::adjacent_find(receiver.slews.begin(), receiver.slews.end()) != receiver.slews.end() ||
      !(receiver.slews.front() > 0))
    throw LibertyError(where + " receiver capacitance needs rising slews above zero");
  const std::pair<const char *, const std::vector<double> *> tables[] = {
      {"receiver_capacitance1_rise", &receiver.rise_1}, {"receiver_capacitance1_fall", &receiver.fall_1},
      {"receiver_capacitance2_rise", &receiver.rise_2}, {"receiver_capacitance2_fall", &receiver.fall_2}};
  for (const auto &[name, values] : tables) {
    if (values->size() != count)
      throw LibertyError(where + " " + name + " has " + std::to_string(values->size()) + " values for " +
                         std::to_string(count) + " slews");
    for (double value : *values)
      if (!(value > 0)) throw LibertyError(where + " " + name + " holds " + format(value));
    out << indent << name << " (" << quoted(receiver_template(count)) << ") {\n";
    out << indent << "    index_1(\"" << list(receiver.slews, time) << "\");\n";
    out << indent << "    values(\"" << list(*values, capacitance) << "\");\n";
    out << indent << "}\n";
  }
}

}  // namespace

std::string write_cell(const CellModel &cell, const Conventions &conventions) {
  double time = time_scale(conventions.time_unit);
  double capacitance = capacitance_scale(conventions);
  if (cell.name.empty()) throw LibertyError("cell without a name");
  if (cell.outputs.empty()) throw LibertyError("cell " + cell.name + " has no output pin");

  std::ostringstream out;
  out << "    cell (" << quoted(cell.name) << ") {\n";
  out << "        area : " << format(cell.area) << ";\n";

  // supply pins
  const std::pair<const char *, const char *> supplies[] = {
      {"VPWR", "primary_power"}, {"VGND", "primary_ground"}, {"VPB", "nwell"}, {"VNB", "pwell"}};
  for (const auto &[pin, type] : supplies) {
    out << "        pg_pin (" << quoted(pin) << ") {\n";
    out << "            pg_type : " << quoted(type) << ";\n";
    out << "            voltage_name : " << quoted(pin) << ";\n";
    out << "        }\n";
  }

  // input pins
  for (const auto &input : cell.inputs) {
    double mean = (input.rise_capacitance + input.fall_capacitance) / 2;
    out << "        pin (" << quoted(input.name) << ") {\n";
    out << "            direction : \"input\";\n";
    out << "            capacitance : " << format(mean * capacitance) << ";\n";
    out << "            rise_capacitance : " << format(input.rise_capacitance * capacitance) << ";\n";
    out << "            fall_capacitance : " << format(input.fall_capacitance * capacitance) << ";\n";
    if (!input.receiver.empty()) {
      out << "            receiver_capacitance () {\n";
      write_receiver(out, "                ", input.receiver, time, capacitance, "cell " + cell.name + " pin " + input.name);
      out << "            }\n";
    }
    out << "            related_power_pin : \"VPWR\";\n";
    out << "            related_ground_pin : \"VGND\";\n";
    out << "        }\n";
  }

  // output pins
  for (const auto &output : cell.outputs) {
    if (output.function.empty()) {
      throw LibertyError("cell " + cell.name + " pin " + output.name + " has no function");
    }
    out << "        pin (" << quoted(output.name) << ") {\n";
    out << "            direction : \"output\";\n";
    out << "            function : " << quoted(output.function) << ";\n";
    if (!output.three_state.empty()) {
      if (!(output.rise_capacitance > 0) || !(output.fall_capacitance > 0))
        throw LibertyError("cell " + cell.name + " three-state pin " + output.name + " has no capacitance");
      double mean = (output.rise_capacitance + output.fall_capacitance) / 2;
      out << "            three_state : " << quoted(output.three_state) << ";\n";
      out << "            capacitance : " << format(mean * capacitance) << ";\n";
      out << "            rise_capacitance : " << format(output.rise_capacitance * capacitance) << ";\n";
      out << "            fall_capacitance : " << format(output.fall_capacitance * capacitance) << ";\n";
    }
    out << "            max_capacitance : " << format(output.max_capacitance * capacitance) << ";\n";
    out << "            related_power_pin : \"VPWR\";\n";
    out << "            related_ground_pin : \"VGND\";\n";

    for (const auto &timing : output.timing) {
      std::string where = "cell " + cell.name + " arc " + timing.related_pin + " to " + output.name;
      if (timing.related_pin.empty()) {
        throw LibertyError("cell " + cell.name + " pin " + output.name + " has an arc without related_pin");
      }
      if (timing.timing_sense != "positive_unate" && timing.timing_sense != "negative_unate" &&
          timing.timing_sense != "non_unate") {
        throw LibertyError(where + " has timing_sense '" + timing.timing_sense + "'");
      }
      if (timing.timing_type.empty()) throw LibertyError(where + " has no timing_type");

      out << "            timing () {\n";
      out << "                related_pin : " << quoted(timing.related_pin) << ";\n";
      out << "                timing_sense : " << quoted(timing.timing_sense) << ";\n";
      out << "                timing_type : " << quoted(timing.timing_type) << ";\n";
      if (!timing.when.empty()) out << "                when : " << quoted(timing.when) << ";\n";
      if (!timing.sdf_cond.empty()) out << "                sdf_cond : " << quoted(timing.sdf_cond) << ";\n";
      write_table(out, "cell_rise", timing.cell_rise, time, capacitance, where);
      write_table(out, "cell_fall", timing.cell_fall, time, capacitance, where);
      // A disable arc's output floats once it has left its driven level, so it has no slew of its
      // own. OpenSTA warns on a disable group without transitions, and Liberty's scalar zero states
      // that none is driven, as the kit's disable groups do.
      if (timing.timing_type != "three_state_disable") {
        write_table(out, "rise_transition", timing.rise_transition, time, capacitance, where);
        write_table(out, "fall_transition", timing.fall_transition, time, capacitance, where);
      } else {
        for (const char *name : {"rise_transition", "fall_transition"})
          out << "                " << name << " (\"scalar\") {\n                    values(\"0\");\n                }\n";
      }
      if (!timing.receiver.empty()) write_receiver(out, "                ", timing.receiver, time, capacitance, where);
      out << "            }\n";
    }
    out << "        }\n";
  }

  out << "    }\n";
  return out.str();
}

namespace {

struct Shapes {
  std::set<std::pair<std::size_t, std::size_t>> templates;
  std::set<std::size_t> receivers;
  std::set<double> slews;
};

// every table that names a del_1_R_C or recv_1_N template, at any depth
void scan(const Group &group, const std::string &source, Shapes &shapes) {
  static const std::regex pattern("del_1_([0-9]+)_([0-9]+)");
  static const std::regex receiver_pattern("recv_1_([0-9]+)");
  for (const auto &child : group.groups) {
    std::smatch match;
    if (!child.args.empty() && std::regex_match(child.args[0], match, receiver_pattern)) {
      std::size_t count = std::stoul(match[1]);
      auto table = read_vector_table(child);
      if (table.first.size() != count)
        throw LibertyError(source + ":" + std::to_string(child.line) + ": " + child.type + " names " + child.args[0] +
                           " but has " + std::to_string(table.first.size()) + " slews");
      shapes.receivers.insert(count);
    } else if (!child.args.empty() && std::regex_match(child.args[0], match, pattern)) {
      std::size_t rows = std::stoul(match[1]), columns = std::stoul(match[2]);
      table::Table table = read_table(child);
      if (table.index_1.size() != rows || table.index_2.size() != columns) {
        throw LibertyError(source + ":" + std::to_string(child.line) + ": " + child.type + " names " +
                           child.args[0] + " but is " + std::to_string(table.index_1.size()) + " by " +
                           std::to_string(table.index_2.size()));
      }
      shapes.templates.insert({rows, columns});
      shapes.slews.insert(table.index_1.begin(), table.index_1.end());
    }
    scan(child, source, shapes);
  }
}

std::string placeholders(std::size_t count) {
  std::string text;
  for (std::size_t i = 1; i <= count; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
  return text;
}

}  // namespace

std::string merge_library(const std::string &library_name, const Conventions &conventions,
                          const std::vector<std::string> &cell_fragments, double pull_kohm) {
  if (library_name.empty()) throw LibertyError("merged library without a name");
  if (cell_fragments.empty()) throw LibertyError("library " + library_name + " has no cells to merge");
  time_scale(conventions.time_unit);
  capacitance_scale(conventions);

  // shapes and slews of the fragments
  Shapes shapes;
  std::set<std::string> cells;
  bool three_state = false;
  for (std::size_t i = 0; i < cell_fragments.size(); ++i) {
    std::string source = "cell fragment " + std::to_string(i + 1);
    Group cell = parse_text(cell_fragments[i], source);
    if (cell.type != "cell" || cell.args.empty()) throw LibertyError(source + " is not a cell group");
    if (!cells.insert(cell.args[0]).second) throw LibertyError("cell " + cell.args[0] + " is given twice");
    scan(cell, source + " (" + cell.args[0] + ")", shapes);
    for (const auto *pin : cell.groups_of("pin")) three_state |= pin->attribute("three_state") != nullptr;
  }
  if (three_state && !(pull_kohm > 0))
    throw LibertyError("library " + library_name + " holds a three-state pin, so it needs the pull resistance");
  if (shapes.slews.empty()) throw LibertyError("library " + library_name + " has no delay tables");

  // one waveform serves both edges, so it is only exact when their slew thresholds agree
  if (conventions.slew_lower_threshold_pct_rise != conventions.slew_lower_threshold_pct_fall ||
      conventions.slew_upper_threshold_pct_rise != conventions.slew_upper_threshold_pct_fall) {
    throw LibertyError("the driver waveform needs equal rise and fall slew thresholds");
  }
  double swing = (conventions.slew_upper_threshold_pct_rise - conventions.slew_lower_threshold_pct_rise) / 100;
  if (!(swing > 0)) throw LibertyError("slew thresholds give no swing for the driver waveform");

  std::ostringstream out;
  out << "/* written by smchar merge, conventions read from the kit library " << conventions.kit_library
      << " (kit " << conventions.kit << ", corner " << conventions.corner << ") */\n";
  if (three_state)
    out << "/* three_state_enable and three_state_disable arcs are measured with a pull of " << format(pull_kohm)
        << " kohm from the output to a rail, the total net capacitance is the load index of a three-state output */\n";
  out << "library (" << quoted(library_name) << ") {\n";

  // units
  out << "    delay_model : " << quoted(conventions.delay_model) << ";\n";
  out << "    time_unit : " << quoted(conventions.time_unit) << ";\n";
  out << "    voltage_unit : " << quoted(conventions.voltage_unit) << ";\n";
  out << "    current_unit : " << quoted(conventions.current_unit) << ";\n";
  out << "    pulling_resistance_unit : " << quoted(conventions.pulling_resistance_unit) << ";\n";
  out << "    leakage_power_unit : " << quoted(conventions.leakage_power_unit) << ";\n";
  out << "    capacitive_load_unit(" << format(conventions.capacitive_load_value) << ", "
      << quoted(conventions.capacitive_load_unit) << ");\n";

  // thresholds
  const std::pair<const char *, double> thresholds[] = {
      {"input_threshold_pct_rise", conventions.input_threshold_pct_rise},
      {"input_threshold_pct_fall", conventions.input_threshold_pct_fall},
      {"output_threshold_pct_rise", conventions.output_threshold_pct_rise},
      {"output_threshold_pct_fall", conventions.output_threshold_pct_fall},
      {"slew_lower_threshold_pct_rise", conventions.slew_lower_threshold_pct_rise},
      {"slew_lower_threshold_pct_fall", conventions.slew_lower_threshold_pct_fall},
      {"slew_upper_threshold_pct_rise", conventions.slew_upper_threshold_pct_rise},
      {"slew_upper_threshold_pct_fall", conventions.slew_upper_threshold_pct_fall},
      {"slew_derate_from_library", conventions.slew_derate_from_library},
      {"nom_process", conventions.nom_process},
      {"nom_temperature", conventions.nom_temperature},
      {"nom_voltage", conventions.nom_voltage},
  };
  for (const auto &[name, value] : thresholds) out << "    " << name << " : " << format(value) << ";\n";

  // receiver capacitance 1 runs from the start of the input's transition to its delay threshold
  if (!shapes.receivers.empty()) {
    out << "    receiver_capacitance_rise_threshold_pct (\"0, " << format(conventions.input_threshold_pct_rise)
        << ", 100\");\n";
    out << "    receiver_capacitance_fall_threshold_pct (\"100, " << format(conventions.input_threshold_pct_fall)
        << ", 0\");\n";
  }

  // operating conditions
  out << "    operating_conditions (" << quoted(conventions.operating_conditions) << ") {\n";
  out << "        process : " << format(conventions.oc_process) << ";\n";
  out << "        voltage : " << format(conventions.oc_voltage) << ";\n";
  out << "        temperature : " << format(conventions.oc_temperature) << ";\n";
  out << "        tree_type : " << quoted(conventions.oc_tree_type) << ";\n";
  out << "    }\n";
  out << "    default_operating_conditions : " << quoted(conventions.operating_conditions) << ";\n";

  // defaults
  const std::pair<const char *, double> defaults[] = {
      {"default_max_transition", conventions.default_max_transition},
      {"default_input_pin_cap", conventions.default_input_pin_cap},
      {"default_output_pin_cap", conventions.default_output_pin_cap},
      {"default_inout_pin_cap", conventions.default_inout_pin_cap},
      {"default_fanout_load", conventions.default_fanout_load},
      {"default_leakage_power_density", conventions.default_leakage_power_density},
      {"default_cell_leakage_power", conventions.default_cell_leakage_power},
  };
  for (const auto &[name, value] : defaults) out << "    " << name << " : " << format(value) << ";\n";

  for (const auto &[supply, voltage] : conventions.voltage_map) {
    out << "    voltage_map(" << quoted(supply) << ", " << format(voltage) << ");\n";
  }

  // table templates
  for (const auto &[rows, columns] : shapes.templates) {
    out << "    lu_table_template (" << quoted(template_name(rows, columns)) << ") {\n";
    out << "        variable_1 : \"input_net_transition\";\n";
    out << "        variable_2 : \"total_output_net_capacitance\";\n";
    out << "        index_1(\"" << placeholders(rows) << "\");\n";
    out << "        index_2(\"" << placeholders(columns) << "\");\n";
    out << "    }\n";
  }

  for (std::size_t count : shapes.receivers) {
    out << "    lu_table_template (" << quoted(receiver_template(count)) << ") {\n";
    out << "        variable_1 : \"input_net_transition\";\n";
    out << "        index_1(\"" << placeholders(count) << "\");\n";
    out << "    }\n";
  }

  // straight input ramp
  std::vector<double> slews(shapes.slews.begin(), shapes.slews.end());
  const std::vector<double> voltages = {0.0, 0.5, 1.0};
  std::vector<double> times;
  for (double slew : slews) {
    for (double voltage : voltages) times.push_back(voltage * slew * conventions.slew_derate_from_library / swing);
  }
  out << "    lu_table_template (\"driver_waveform_template\") {\n";
  out << "        variable_1 : \"input_net_transition\";\n";
  out << "        variable_2 : \"normalized_voltage\";\n";
  out << "        index_1(\"" << placeholders(slews.size()) << "\");\n";
  out << "        index_2(\"" << placeholders(voltages.size()) << "\");\n";
  out << "    }\n";
  out << "    normalized_driver_waveform (\"driver_waveform_template\") {\n";
  out << "        index_1(\"" << list(slews, 1.0) << "\");\n";
  out << "        index_2(\"" << list(voltages, 1.0) << "\");\n";
  write_values(out, "        ", times, slews.size(), voltages.size(), 1.0);
  out << "    }\n";

  for (const auto &fragment : cell_fragments) {
    out << "\n" << fragment;
    if (!fragment.empty() && fragment.back() != '\n') out << "\n";
  }
  out << "}\n";
  return out.str();
}

}  // namespace sm::liberty
