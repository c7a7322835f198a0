#include "check/tristate_check.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <limits>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "arcs/arcs.hpp"
#include "deck/deck.hpp"

namespace sm::check {

using deck::format_number;

namespace {

constexpr double kRelativeBound = 0.05;
constexpr double kAbsoluteBound = 0.002;  // ns
constexpr double kSettleShare = 0.01;     // of the supply
constexpr double kDisableShare = 0.1;     // of the supply, the disable delay's output level
constexpr double kLead = 1e-12;           // s, input steady before its ramp
constexpr double kPullSwitch = 0.1e-12;   // s, the pull's switching time
constexpr double kTimeConstants = 10.0;   // settling after the ramp, in output time constants
constexpr double kStepsPerEdge = 20.0;
constexpr double kCoarseSteps = 200.0;
constexpr std::size_t kEdgesPerDeck = 16;

// ngspice must reach the stop itself, so each run goes a little further
constexpr double kRunPast = 1.01;

std::string lower(std::string text) {
  for (auto &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

double positive(const toml::table &table, const std::string &key, const std::string &where) {
  auto value = table[key].value<double>();
  if (!value) throw TristateError(where + ": missing or mistyped key " + key);
  if (!(*value > 0) || !std::isfinite(*value)) throw TristateError(where + ": " + key + " must be above zero");
  return *value;
}

double bound_of(const toml::table &cell, const toml::table &defaults, const std::string &key,
                const std::string &where) {
  if (cell.contains(key)) return positive(cell, key, where);
  return positive(defaults, key, where + " (no default in [deck])");
}

std::string absolute(const std::string &path) {
  return std::filesystem::absolute(deck::expand_environment(path)).lexically_normal().string();
}

std::string attribute_text(const liberty::Group &group, const std::string &name) {
  auto *attribute = group.attribute(name);
  if (!attribute || attribute->values.empty()) return "";
  return attribute->values[0];
}

double number(const std::string &text, const std::string &where) {
  auto values = liberty::parse_numbers(text);
  if (values.size() != 1) throw TristateError(where + ": '" + text + "' is not one number");
  return values[0];
}

// library units per ns and per pF
double time_scale(const liberty::Group &library) {
  auto unit = lower(attribute_text(library, "time_unit"));
  if (unit == "1ns") return 1.0;
  if (unit == "100ps") return 10.0;
  if (unit == "10ps") return 100.0;
  if (unit == "1ps") return 1000.0;
  throw TristateError("library " + library.args.at(0) + ": time_unit '" + unit + "' is not 1ns, 100ps, 10ps or 1ps");
}

double capacitance_scale(const liberty::Group &library) {
  auto *attribute = library.attribute("capacitive_load_unit");
  if (!attribute || attribute->values.size() != 2)
    throw TristateError("library " + library.args.at(0) + ": no capacitive_load_unit(value, unit)");
  double value = number(attribute->values[0], "capacitive_load_unit");
  auto unit = lower(attribute->values[1]);
  double picofarads = unit == "pf" ? 1.0 : unit == "ff" ? 1e-3 : 0.0;
  if (!(picofarads > 0) || !(value > 0))
    throw TristateError("library " + library.args.at(0) + ": capacitive_load_unit is not a positive pf or ff");
  return 1.0 / (value * picofarads);
}

// every assignment of the given pins, the first pin slowest
std::vector<std::map<std::string, bool>> assignments(const std::vector<std::string> &pins) {
  std::vector<std::map<std::string, bool>> out;
  std::size_t count = std::size_t(1) << pins.size();
  for (std::size_t bits = 0; bits < count; ++bits) {
    std::map<std::string, bool> values;
    for (std::size_t k = 0; k < pins.size(); ++k) values[pins[k]] = (bits >> (pins.size() - 1 - k)) & 1;
    out.push_back(values);
  }
  return out;
}

std::map<std::string, bool> with(std::map<std::string, bool> values, const std::string &pin, bool level) {
  values[pin] = level;
  return values;
}

// names the lu_table_template's variables must carry, so that index_1 is the slew
void check_template(const liberty::Group &library, const liberty::Group &table_group) {
  if (table_group.args.empty()) throw TristateError("table names no template");
  const auto &name = table_group.args[0];
  auto *found = library.group("lu_table_template", name);
  if (!found) throw TristateError("template " + name + " is not in the library");
  if (attribute_text(*found, "variable_1") != "input_net_transition" ||
      attribute_text(*found, "variable_2") != "total_output_net_capacitance")
    throw TristateError("template " + name +
                        " is not input_net_transition by total_output_net_capacitance");
}

std::string point_text(double slew, double index) {
  return "slew " + format_number(slew) + " ns index " + format_number(index) + " pF";
}

}  // namespace

CheckLibrary read_check_library(const std::string &path) {
  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error &error) {
    throw TristateError(path + ": " + std::string(error.description()));
  }
  auto *deck = root["deck"].as_table();
  auto *twins = root["twins"].as_table();
  auto *cells = root["cell"].as_array();
  if (!deck || !twins || !cells) throw TristateError(path + ": needs [deck], [twins] and [[cell]]");

  CheckLibrary library;
  library.pull_kohm = positive(*deck, "pull_kohm", path + " [deck]");
  auto twin_netlist = (*twins)["netlist"].value<std::string>();
  if (!twin_netlist) throw TristateError(path + " [twins]: no netlist");

  for (const auto &node : *cells) {
    auto *table = node.as_table();
    if (!table) throw TristateError(path + ": [[cell]] is not a table");
    auto name = (*table)["name"].value<std::string>();
    auto netlist = (*table)["netlist"].value<std::string>();
    if (!name || !netlist) throw TristateError(path + ": a [[cell]] without name or netlist");
    auto where = path + " cell " + *name;
    CellSource source;
    source.netlist = absolute(*netlist);
    source.settle_ns = bound_of(*table, *deck, "settle_ns", where);
    source.settle_kohm = bound_of(*table, *deck, "settle_kohm", where);
    library.cells[*name] = source;
    if (auto twin = (*table)["twin"].value<std::string>()) {
      auto twin_source = source;
      twin_source.netlist = absolute(*twin_netlist);
      library.cells[*twin] = twin_source;
    }
  }
  return library;
}

std::string process_section(const std::string &corner) {
  auto section = corner.substr(0, corner.find('_'));
  for (const auto *known : {"tt", "ss", "ff", "sf", "fs"})
    if (section == known) return section;
  throw TristateError("corner " + corner + " names no process section");
}

CornerSetup corner_setup(const liberty::Conventions &conventions, const std::string &pdk_root) {
  CornerSetup setup;
  setup.corner = conventions.corner;
  setup.conventions = conventions;
  setup.vdd = conventions.oc_voltage;
  setup.temperature = conventions.oc_temperature;
  if (!(setup.vdd > 0)) throw TristateError("conventions of " + conventions.corner + " give no supply");
  setup.models = deck::model_lines(pdk_root + "/sky130A/libs.tech/combined/sky130.lib.spice",
                                   process_section(conventions.corner));
  return setup;
}

std::string timing_name(TimingType type) {
  switch (type) {
    case TimingType::Combinational: return "combinational";
    case TimingType::Enable: return "three_state_enable";
    case TimingType::Disable: return "three_state_disable";
  }
  return "";
}

std::string ArcSpec::label(const std::string &output) const {
  return related_pin + "->" + output + " " + timing_name(type) + (when.empty() ? "" : " when " + when);
}

std::vector<std::string> checked_tables(TimingType type) {
  if (type == TimingType::Disable) return {"cell_rise", "cell_fall"};
  return {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
}

std::string EdgeSpec::state() const {
  std::string out;
  for (const auto &[pin, level] : side) out += (out.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
  return out;
}

std::vector<EdgeSpec> table_edges(const CheckCell &cell, const ArcSpec &arc, const std::string &table_name,
                                  double slew, double total_load, double external_load) {
  auto where = cell.name + " arc " + arc.label(cell.output) + " table " + table_name;
  bool rise_table = table_name == "cell_rise" || table_name == "rise_transition";
  if (!rise_table && table_name != "cell_fall" && table_name != "fall_transition")
    throw TristateError(where + ": not a checked table");
  if (arc.type == TimingType::Disable && table_name != "cell_rise" && table_name != "cell_fall")
    throw TristateError(where + ": a disable arc is judged by its delays alone");
  if (std::find(cell.inputs.begin(), cell.inputs.end(), arc.related_pin) == cell.inputs.end())
    throw TristateError(where + ": related pin " + arc.related_pin + " is not an input");

  arcs::ExprPtr function, three_state, when;
  try {
    function = arcs::parse(cell.function);
    three_state = arcs::parse(cell.three_state);
    if (!arc.when.empty()) when = arcs::parse(arc.when);
  } catch (const arcs::FunctionError &error) {
    throw TristateError(where + ": " + error.what());
  }

  std::vector<std::string> others;
  for (const auto &pin : cell.inputs)
    if (pin != arc.related_pin) others.push_back(pin);

  std::vector<EdgeSpec> edges;
  for (const auto &side : assignments(others)) {
    if (when && !arcs::evaluate(when, side)) continue;
    auto low = with(side, arc.related_pin, false);
    auto high = with(side, arc.related_pin, true);
    bool off_low = arcs::evaluate(three_state, low), off_high = arcs::evaluate(three_state, high);
    bool f_low = arcs::evaluate(function, low), f_high = arcs::evaluate(function, high);

    EdgeSpec edge;
    edge.type = arc.type;
    edge.related_pin = arc.related_pin;
    edge.side = side;
    edge.slew = slew;
    edge.total_load = total_load;
    edge.external_load = external_load;
    if (arc.type == TimingType::Combinational) {
      // enabled on both sides of the edge, and the data pin gets through
      if (off_low || off_high || f_low == f_high) continue;
      edge.output_rises = rise_table;
      edge.input_rises = f_high == rise_table;
    } else {
      // the related pin switches the output on (enable) or off (disable)
      if (off_low == off_high) continue;
      bool enable_rises = off_low;
      if (arc.type == TimingType::Enable) {
        edge.input_rises = enable_rises;
        bool final_level = enable_rises ? f_high : f_low;
        if (final_level != rise_table) continue;
        edge.output_rises = final_level;
      } else {
        edge.input_rises = !enable_rises;
        bool driven = enable_rises ? f_high : f_low;
        // cell_rise of a disable arc: the output was low and is pulled up
        if (driven == rise_table) continue;
        edge.output_rises = !driven;
      }
    }
    edges.push_back(edge);
  }
  if (edges.empty()) throw TristateError(where + ": no side state of the other inputs gives this table's edge");
  return edges;
}

double input_ramp(const liberty::Conventions &conventions, bool input_rises, double slew) {
  double lower = input_rises ? conventions.slew_lower_threshold_pct_rise : conventions.slew_lower_threshold_pct_fall;
  double upper = input_rises ? conventions.slew_upper_threshold_pct_rise : conventions.slew_upper_threshold_pct_fall;
  double span = (upper - lower) / 100.0;
  if (!(span > 0) || !(conventions.slew_derate_from_library > 0))
    throw TristateError("conventions of " + conventions.corner + ": slew thresholds or derate out of order");
  return slew * conventions.slew_derate_from_library / span;
}

namespace {

struct Timing {
  double ramp, stop, coarse;  // s
};

Timing timing(const CheckCell &cell, const CornerSetup &corner, const EdgeSpec &edge, double pull_kohm) {
  Timing out;
  out.ramp = input_ramp(corner.conventions, edge.input_rises, edge.slew) * 1e-9;
  double kohm = edge.type == TimingType::Disable ? pull_kohm : cell.settle_kohm;
  out.stop = kLead + out.ramp + cell.settle_ns * 1e-9 + kTimeConstants * kohm * 1e3 * edge.total_load * 1e-12;
  // under truncation-error control, which follows the ramp; a step bound of a tenth of the ramp
  // over a disable run of hundreds of ns would cost hundreds of thousands of steps
  out.coarse = out.stop / kCoarseSteps;
  return out;
}

std::string node_of(const CheckCell &cell, const std::string &port) {
  auto name = lower(port);
  if (name == "vpwr" || name == "vpb") return "vpwr";
  if (name == "vgnd" || name == "vnb") return "vgnd";
  for (const auto &pin : cell.inputs)
    if (pin == port) return pin;
  for (const auto &pin : cell.outputs)
    if (pin == port) return pin;
  throw TristateError("cell " + cell.name + ": port " + port + " is neither a pin nor a supply");
}

}  // namespace

namespace {

// the .control lines of one edge: a coarse run that places the output's edge and gives its level
// at the stop, then a run capped at a twentieth of the faster of ramp and edge that stops soon after
// the edge, since a disable edge's pull transient lasts far longer than its 10% crossing
std::string edge_control(const CheckCell &cell, const CornerSetup &corner, const EdgeSpec &edge, double pull_kohm,
                         int point) {
  const auto &conventions = corner.conventions;
  double vdd = corner.vdd;
  if (!(edge.external_load > 0))
    throw TristateError(cell.name + " at " + point_text(edge.slew, edge.total_load) + ": external load " +
                        format_number(edge.external_load) + " pF is not above zero");
  auto times = timing(cell, corner, edge, pull_kohm);
  auto first = format_number(edge.input_rises ? 0.0 : vdd);
  auto second = format_number(edge.input_rises ? vdd : 0.0);
  auto ramp_end = kLead + times.ramp;
  auto input_wave = "0 " + first + " " + format_number(kLead) + " " + first + " " + format_number(ramp_end) + " " + second;

  // enable: held at the far rail until half the lead; disable: pulling from the start of the ramp
  std::string pull_wave = "0 0";
  double pull_rail = 0;
  if (edge.type == TimingType::Enable) {
    pull_wave = "0 1 " + format_number(kLead / 2) + " 0";
    pull_rail = edge.output_rises ? 0.0 : vdd;
  } else if (edge.type == TimingType::Disable) {
    pull_wave = "0 0 " + format_number(kLead - kPullSwitch) + " 0 " + format_number(kLead) + " 1";
    pull_rail = edge.output_rises ? vdd : 0.0;
  }

  double input_pct = edge.input_rises ? conventions.input_threshold_pct_rise : conventions.input_threshold_pct_fall;
  double output_pct = edge.output_rises ? conventions.output_threshold_pct_rise : conventions.output_threshold_pct_fall;
  double lower_pct = edge.output_rises ? conventions.slew_lower_threshold_pct_rise : conventions.slew_lower_threshold_pct_fall;
  double upper_pct = edge.output_rises ? conventions.slew_upper_threshold_pct_rise : conventions.slew_upper_threshold_pct_fall;
  auto level = [&](double share) { return edge.output_rises ? share * vdd : (1 - share) * vdd; };
  double delay_level = vdd * output_pct / 100.0;
  double edge_first = level(0.1), edge_second = level(0.9);
  double slew_first = vdd * (edge.output_rises ? lower_pct : upper_pct) / 100.0;
  double slew_second = vdd * (edge.output_rises ? upper_pct : lower_pct) / 100.0;
  if (edge.type == TimingType::Disable) {
    // the output's edge from the disable share to twice it, which places the 10% point well before
    // the measured run's stop, and a slew from half the share to all of it, which is not judged
    delay_level = level(kDisableShare);
    edge_first = level(kDisableShare);
    edge_second = level(2 * kDisableShare);
    slew_first = level(kDisableShare / 2);
    slew_second = level(kDisableShare);
  }
  auto direction = std::string(edge.output_rises ? "rise" : "fall");
  auto output = "v(" + cell.output + ")";

  std::ostringstream out;
  out << "* edge " << point << "\n";
  out << "unset final cap stop\n";
  out << "alter @vin[pwl] = [ " << input_wave << " ]\n";
  out << "alter cload = " << format_number(edge.external_load * 1e-12) << "\n";
  out << "alter @vpull[pwl] = [ " << pull_wave << " ]\n";
  out << "alter vrail dc = " << format_number(pull_rail) << "\n";
  for (const auto &[pin, high] : edge.side) out << "alter v_" << pin << " dc = " << format_number(high ? vdd : 0.0) << "\n";

  // coarse run
  out << "tran " << format_number(times.coarse) << " " << format_number(times.stop * kRunPast) << "\n";
  out << "meas tran edge_first when " << output << "=" << format_number(edge_first) << " " << direction << "=1\n";
  out << "meas tran edge_second when " << output << "=" << format_number(edge_second) << " " << direction << "=1\n";
  out << "meas tran final find " << output << " at=" << format_number(times.stop) << "\n";
  out << "let cap = abs(edge_second - edge_first)\n";
  out << "if " << format_number(times.ramp) << " < cap\n  let cap = " << format_number(times.ramp) << "\nend\n";
  out << "let cap = cap / " << format_number(kStepsPerEdge) << "\n";
  out << "let stop = edge_second + 0.1 * abs(edge_second - edge_first)\n";
  out << "if stop < " << format_number(ramp_end) << "\n  let stop = " << format_number(ramp_end) << "\nend\n";
  out << "let stop = stop + 4 * cap\n";
  out << "set final = \"$&final\"\nset cap = \"$&cap\"\nset stop = \"$&stop\"\n";
  out << "destroy all\n";

  // measured run
  out << "tran $cap $stop 0 $cap\n";
  out << "meas tran delay trig v(" << edge.related_pin << ") val=" << format_number(vdd * input_pct / 100.0) << " "
      << (edge.input_rises ? "rise" : "fall") << "=1 targ " << output << " val=" << format_number(delay_level) << " "
      << direction << "=1\n";
  out << "meas tran slew trig " << output << " val=" << format_number(slew_first) << " " << direction << "=1 targ "
      << output << " val=" << format_number(slew_second) << " " << direction << "=1\n";
  out << "meas tran start find " << output << " at=0\n";
  out << "let steps = length(time)\n";
  out << "echo \"SM point=" << point << " delay=$&delay slew=$&slew start=$&start final=$final steps=$&steps\"\n";
  out << "destroy all\n";
  return out.str();
}

}  // namespace

std::string edges_deck(const std::string &deck_template, const CheckCell &cell, const CornerSetup &corner,
                       const std::vector<EdgeSpec> &edges, double pull_kohm, const std::string &title) {
  if (edges.empty()) throw TristateError("cell " + cell.name + ": a deck without edges");
  for (const auto &pin : cell.inputs) {
    auto name = lower(pin);
    if (name == "vpwr" || name == "vgnd" || name == "pull_on" || name == "pull_rail" || name == "0")
      throw TristateError("cell " + cell.name + ": pin name " + pin + " is a deck node");
  }
  const auto &related = edges.front().related_pin;
  std::string controls;
  for (std::size_t k = 0; k < edges.size(); ++k) {
    if (edges[k].related_pin != related || edges[k].side.size() != edges.front().side.size())
      throw TristateError("cell " + cell.name + ": one deck holds edges of one related pin");
    controls += edge_control(cell, corner, edges[k], pull_kohm, static_cast<int>(k));
  }

  auto subckt = deck::find_subckt(cell.netlist, cell.name);
  std::string connections;
  for (const auto &port : subckt.ports) connections += (connections.empty() ? "" : " ") + node_of(cell, port);
  std::string side_sources;
  for (const auto &[pin, level] : edges.front().side)
    side_sources += "v_" + pin + " " + pin + " 0 " + format_number(level ? corner.vdd : 0.0) + "\n";

  return deck::fill(deck_template, {{"title", title},
                                    {"models", corner.models},
                                    {"netlist", cell.netlist},
                                    {"temp", format_number(corner.temperature)},
                                    {"vdd", format_number(corner.vdd)},
                                    {"side_sources", side_sources},
                                    {"pin", related},
                                    {"connections", connections},
                                    {"subckt", cell.name},
                                    {"output", cell.output},
                                    {"pull_ohm", format_number(pull_kohm * 1e3)},
                                    {"edges", controls}});
}

std::string edge_deck(const std::string &deck_template, const CheckCell &cell, const CornerSetup &corner,
                      const EdgeSpec &edge, double pull_kohm, const std::string &title) {
  return edges_deck(deck_template, cell, corner, {edge}, pull_kohm, title);
}

pool::Job edges_job(const std::string &name, const std::string &deck_template, const CheckCell &cell,
                    const CornerSetup &corner, const std::vector<EdgeSpec> &edges, double pull_kohm) {
  pool::Job job;
  job.name = name;
  job.deck = edges_deck(deck_template, cell, corner, edges, pull_kohm, name);
  job.expect.points = static_cast<int>(edges.size());
  job.expect.keys = {"delay", "start", "final", "steps"};
  job.expect.positive_keys = {"slew"};
  for (const auto &edge : edges) {
    auto times = timing(cell, corner, edge, pull_kohm);
    job.cost += times.stop / std::min(times.ramp, 1e-9);
  }
  return job;
}

pool::Job edge_job(const std::string &name, const std::string &deck_template, const CheckCell &cell,
                   const CornerSetup &corner, const EdgeSpec &edge, double pull_kohm) {
  return edges_job(name, deck_template, cell, corner, {edge}, pull_kohm);
}

EdgeResult edge_result(const pool::Result &result, std::size_t point) {
  const auto &values = result.points.at(point);
  EdgeResult out;
  out.delay = values.at("delay") * 1e9;
  out.transition = values.at("slew") * 1e9;
  out.start = values.at("start");
  out.final = values.at("final");
  out.steps = values.at("steps");
  out.cpu_seconds = point == 0 ? result.ngspice_cpu_seconds : 0;
  out.cached = result.cached;
  return out;
}

std::string settle_problem(const EdgeSpec &edge, const EdgeResult &result, double vdd) {
  double start_rail = edge.output_rises ? 0.0 : vdd;
  double final_rail = edge.output_rises ? vdd : 0.0;
  double limit = kSettleShare * vdd;
  std::ostringstream out;
  if (std::abs(result.start - start_rail) > limit)
    out << "output starts at " << result.start << " V, not within " << limit << " V of " << start_rail << " V";
  if (std::abs(result.final - final_rail) > limit)
    out << (out.str().empty() ? "" : "; ") << "output ends at " << result.final << " V, not within " << limit
        << " V of " << final_rail << " V (not settled)";
  return out.str();
}

std::vector<table::Point> check_points(const table::Table &table) {
  const auto &slews = table.index_1;
  const auto &loads = table.index_2;
  if (slews.size() < 2 || loads.size() < 2)
    throw TristateError("a table of " + std::to_string(slews.size()) + " by " + std::to_string(loads.size()) +
                        " points has no grid cell");
  for (const auto *axis : {&slews, &loads})
    for (std::size_t k = 1; k < axis->size(); ++k)
      if (!((*axis)[k] > (*axis)[k - 1])) throw TristateError("table index does not rise");

  auto along = [](const std::vector<double> &axis, std::size_t interval, double share) {
    return axis[interval] + share * (axis[interval + 1] - axis[interval]);
  };
  std::size_t slew_last = slews.size() - 2, load_last = loads.size() - 2;
  std::size_t slew_middle = slew_last / 2, load_middle = load_last / 2;

  std::vector<table::Point> points;
  auto add = [&](double slew, double load) {
    table::Point point{slew, load};
    if (std::find(points.begin(), points.end(), point) == points.end()) points.push_back(point);
  };
  for (auto i : {std::size_t(0), slew_middle, slew_last})
    for (auto j : {std::size_t(0), load_middle, load_last}) add(along(slews, i, 0.5), along(loads, j, 0.5));
  add(along(slews, slew_middle, 1.0 / 3), along(loads, 0, 2.0 / 3));
  add(along(slews, 0, 2.0 / 3), along(loads, load_middle, 1.0 / 3));
  add(along(slews, slew_last, 2.0 / 3), along(loads, load_last, 1.0 / 3));
  return points;
}

double check_bound(double simulated) { return std::max(kRelativeBound * std::abs(simulated), kAbsoluteBound); }

CheckRow make_row(const std::string &cell, const std::string &corner, const std::string &arc,
                  const std::string &table, double slew, double index, double external_load, double table_value,
                  double simulated) {
  CheckRow row{cell, corner, arc, table, slew, index, external_load, table_value, simulated, 0, 0};
  row.error = std::abs(simulated - table_value);
  row.bound = check_bound(simulated);
  return row;
}

std::string csv_header() {
  return "cell,corner,arc,table,slew_ns,index_pf,external_load_pf,table_ns,simulated_ns,error_ns,bound_ns";
}

std::string csv_line(const CheckRow &row) {
  return row.cell + "," + row.corner + "," + row.arc + "," + row.table + "," + format_number(row.slew) + "," +
         format_number(row.index) + "," + format_number(row.external_load) + "," + format_number(row.table_value) +
         "," + format_number(row.simulated) + "," + format_number(row.error) + "," + format_number(row.bound);
}

std::map<std::tuple<std::string, std::string, std::string>, Verdict> judge(const std::vector<CheckRow> &rows) {
  std::map<std::tuple<std::string, std::string, std::string>, Verdict> verdicts;
  for (const auto &row : rows) {
    auto &verdict = verdicts[{row.cell, row.corner, row.arc}];
    if (verdict.rows == 0 || row.ratio() > verdict.worst.ratio()) verdict.worst = row;
    ++verdict.rows;
    if (row.past()) ++verdict.misses;
  }
  return verdicts;
}

LibraryReading read_outputs(const liberty::Group &library, const std::string &corner, const CheckLibrary &sources,
                            const std::set<std::string> &omitted_disable) {
  LibraryReading reading;
  auto name = library.args.empty() ? std::string("(unnamed)") : library.args[0];
  auto suffix = "__" + corner;
  if (name.size() < suffix.size() || name.compare(name.size() - suffix.size(), suffix.size(), suffix) != 0) {
    reading.failures.push_back("library " + name + " (" + library.source + ") is not of corner " + corner);
    return reading;
  }
  double time = 0, capacitance = 0;
  try {
    time = time_scale(library);
    capacitance = capacitance_scale(library);
  } catch (const std::exception &error) {
    reading.failures.push_back(error.what());
    return reading;
  }

  for (const auto *cell_group : library.groups_of("cell")) {
    auto cell_name = cell_group->args.empty() ? std::string("(unnamed)") : cell_group->args[0];
    std::vector<std::string> inputs, outputs;
    for (const auto *pin : cell_group->groups_of("pin")) {
      if (pin->args.empty()) continue;
      auto direction = attribute_text(*pin, "direction");
      if (direction == "input") inputs.push_back(pin->args[0]);
      if (direction == "output" || direction == "inout") outputs.push_back(pin->args[0]);
    }

    for (const auto *pin : cell_group->groups_of("pin")) {
      if (!pin->attribute("three_state") || pin->args.empty()) continue;
      auto where = cell_name + " at " + corner + " output " + pin->args[0];
      CheckOutput output;
      auto &cell = output.cell;
      cell.name = cell_name;
      cell.inputs = inputs;
      cell.outputs = outputs;
      cell.output = pin->args[0];
      cell.function = attribute_text(*pin, "function");
      cell.three_state = attribute_text(*pin, "three_state");
      try {
        if (cell.function.empty() || cell.three_state.empty()) throw TristateError("no function or empty three_state");
        arcs::parse(cell.function);
        arcs::parse(cell.three_state);
        auto rise = attribute_text(*pin, "rise_capacitance"), fall = attribute_text(*pin, "fall_capacitance");
        auto single = attribute_text(*pin, "capacitance");
        if (!rise.empty() && !fall.empty())
          cell.own_capacitance = (number(rise, "rise_capacitance") + number(fall, "fall_capacitance")) / 2 / capacitance;
        else if (!single.empty())
          cell.own_capacitance = number(single, "capacitance") / capacitance;
        else
          throw TristateError("no capacitance of the output");
        if (!(cell.own_capacitance >= 0)) throw TristateError("capacitance of the output below zero");
        auto source = sources.cells.find(cell_name);
        if (source == sources.cells.end())
          throw TristateError("the library description has no netlist of " + cell_name);
        cell.netlist = source->second.netlist;
        cell.settle_ns = source->second.settle_ns;
        cell.settle_kohm = source->second.settle_kohm;
      } catch (const std::exception &error) {
        reading.failures.push_back(where + ": " + error.what());
        continue;
      }

      bool disable_seen = false;
      for (const auto *timing : pin->groups_of("timing")) {
        auto related = attribute_text(*timing, "related_pin");
        auto type_text = attribute_text(*timing, "timing_type");
        TimingType type;
        if (type_text.empty() || type_text == "combinational")
          type = TimingType::Combinational;
        else if (type_text == "three_state_enable")
          type = TimingType::Enable;
        else if (type_text == "three_state_disable")
          type = TimingType::Disable;
        else {
          reading.failures.push_back(where + ": timing group of " + related + " of type " + type_text +
                                     ", which the check does not know");
          continue;
        }
        if (type == TimingType::Disable) disable_seen = true;
        std::istringstream pins(related);
        std::vector<std::string> related_pins;
        for (std::string word; pins >> word;) related_pins.push_back(word);
        if (related_pins.empty()) {
          reading.failures.push_back(where + ": " + timing_name(type) + " group without related_pin");
          continue;
        }
        for (const auto &related_pin : related_pins) {
          CheckArc arc;
          arc.arc = {type, related_pin, attribute_text(*timing, "when")};
          auto arc_where = where + " arc " + arc.arc.label(cell.output);
          bool complete = true;
          for (const auto &table_name : checked_tables(type)) {
            auto *table_group = timing->group(table_name);
            if (!table_group) {
              reading.failures.push_back(arc_where + " table " + table_name + ": missing");
              complete = false;
              continue;
            }
            try {
              check_template(library, *table_group);
              auto values = liberty::read_table(*table_group);
              for (auto &slew : values.index_1) slew /= time;
              for (auto &load : values.index_2) load /= capacitance;
              for (auto &value : values.values) value /= time;
              check_points(values);
              arc.tables.push_back({table_name, values});
            } catch (const std::exception &error) {
              reading.failures.push_back(arc_where + " table " + table_name + ": " + error.what());
              complete = false;
            }
          }
          if (complete) output.arcs.push_back(arc);
        }
      }
      if (omitted_disable.count(cell_name) && disable_seen)
        reading.failures.push_back(where + ": a three_state_disable group is written, but the pending list leaves it out");
      if (!omitted_disable.count(cell_name) && !disable_seen)
        reading.failures.push_back(where + ": no three_state_disable group");
      reading.outputs.push_back(output);
    }
  }
  return reading;
}

CheckOutcome check_output(const CheckOutput &output, const CornerSetup &corner, const std::string &deck_template,
                          double pull_kohm, const pool::Options &options) {
  CheckOutcome outcome;
  const auto &cell = output.cell;

  // edges, shared between tables of one arc that need the same run
  struct Wanted {
    std::string arc;
    const CheckTable *table;
    double slew, index, external;
    std::vector<std::size_t> edges;
  };
  std::vector<Wanted> wanted;
  std::vector<EdgeSpec> edges;
  std::vector<std::string> edge_where;
  std::map<std::string, std::size_t> edge_index;
  std::vector<pool::Job> jobs;

  for (const auto &check_arc : output.arcs) {
    auto label = check_arc.arc.label(cell.output);
    for (const auto &check_table : check_arc.tables) {
      for (const auto &[slew, index] : check_points(check_table.values)) {
        auto where = cell.name + " at " + corner.corner + " arc " + label + " table " + check_table.name + " at " +
                     point_text(slew, index);
        double external = index - cell.own_capacitance;
        if (!(external > 0)) {
          outcome.failures.push_back(where + ": external load " + format_number(external) +
                                     " pF (index less the output's own " + format_number(cell.own_capacitance) +
                                     " pF) is not above zero");
          continue;
        }
        Wanted item{label, &check_table, slew, index, external, {}};
        try {
          for (const auto &edge : table_edges(cell, check_arc.arc, check_table.name, slew, index, external)) {
            auto key = label + "|" + edge.state() + "|" + (edge.input_rises ? "r" : "f") +
                       (edge.output_rises ? "r" : "f") + "|" + format_number(slew) + "|" + format_number(index);
            auto found = edge_index.find(key);
            if (found == edge_index.end()) {
              found = edge_index.emplace(key, edges.size()).first;
              edges.push_back(edge);
              edge_where.push_back("arc " + label + " (" + (edge.state().empty() ? "no side inputs" : edge.state()) +
                                   ", " + edge.related_pin + (edge.input_rises ? " rising" : " falling") + ") at " +
                                   point_text(slew, index) + ", table");
            }
            edge_where[found->second] += " " + check_table.name;
            item.edges.push_back(found->second);
          }
        } catch (const std::exception &error) {
          outcome.failures.push_back(where + ": " + error.what());
          continue;
        }
        wanted.push_back(item);
      }
    }
  }

  // decks of the edges of one related pin, batched because loading the models costs several seconds
  std::vector<std::vector<std::size_t>> batches;
  std::map<std::string, std::size_t> open;
  for (std::size_t k = 0; k < edges.size(); ++k) {
    auto key = edges[k].related_pin;
    auto found = open.find(key);
    if (found == open.end() || batches[found->second].size() >= kEdgesPerDeck) {
      open[key] = batches.size();
      batches.emplace_back();
      found = open.find(key);
    }
    batches[found->second].push_back(k);
  }
  for (std::size_t b = 0; b < batches.size(); ++b) {
    std::vector<EdgeSpec> batch;
    for (auto k : batches[b]) batch.push_back(edges[k]);
    try {
      jobs.push_back(edges_job(cell.name + "_" + corner.corner + "_" + std::to_string(b), deck_template, cell, corner,
                               batch, pull_kohm));
    } catch (const std::exception &error) {
      outcome.failures.push_back(cell.name + " at " + corner.corner + ": " + error.what());
      return outcome;
    }
  }

  // runs
  std::vector<EdgeResult> results(edges.size());
  std::vector<pool::Result> done;
  try {
    done = pool::run(jobs, options);
    for (std::size_t b = 0; b < done.size(); ++b)
      for (std::size_t j = 0; j < batches[b].size(); ++j) results[batches[b][j]] = edge_result(done[b], j);
  } catch (const pool::JobFailed &error) {
    std::string where = "deck " + error.deck;
    for (std::size_t b = 0; b < jobs.size(); ++b)
      if (jobs[b].name == error.deck) where = "deck " + error.deck + " of " + std::to_string(batches[b].size()) + " edges, the first " + edge_where[batches[b].front()];
    outcome.failures.push_back(cell.name + " at " + corner.corner + " " + where + ": ngspice run " + error.deck +
                               " failed: " + error.why);
    return outcome;
  } catch (const std::exception &error) {
    outcome.failures.push_back(cell.name + " at " + corner.corner + ": the runs failed: " + error.what());
    return outcome;
  }
  outcome.decks = static_cast<int>(jobs.size());
  for (const auto &result : done) outcome.cached_decks += result.cached ? 1 : 0;
  std::vector<bool> settled(results.size(), true);
  for (std::size_t k = 0; k < results.size(); ++k) {
    outcome.ngspice_cpu_seconds += results[k].cpu_seconds;
    auto problem = settle_problem(edges[k], results[k], corner.vdd);
    if (!problem.empty()) {
      settled[k] = false;
      outcome.failures.push_back(cell.name + " at " + corner.corner + " " + edge_where[k] + ": " + problem);
    }
  }

  // the largest over side states, per table
  for (const auto &item : wanted) {
    bool usable = true;
    double simulated = -std::numeric_limits<double>::infinity();
    bool delay = item.table->name == "cell_rise" || item.table->name == "cell_fall";
    for (auto k : item.edges) {
      usable = usable && settled[k];
      simulated = std::max(simulated, delay ? results[k].delay : results[k].transition);
    }
    if (!usable) continue;
    double written = table::interpolate(item.table->values, item.slew, item.index);
    outcome.rows.push_back(make_row(cell.name, corner.corner, item.arc, item.table->name, item.slew, item.index,
                                    item.external, written, simulated));
  }
  return outcome;
}

}  // namespace sm::check
