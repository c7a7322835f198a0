#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <optional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>
#include <toml++/toml.hpp>

#include "ceff/ceff.hpp"
#include "ceff/receiver.hpp"
#include "deck/deck.hpp"
#include "liberty/liberty.hpp"
#include "parasitics/parasitics.hpp"
#include "pool/pool.hpp"

namespace fs = std::filesystem;

namespace {

using sm::liberty::number_of;
using sm::liberty::text_of;

// an instance pin u_inv:Y as (u_inv, Y), a port as ("", Y)
std::pair<std::string, std::string> split_pin(const std::string &node) {
  auto colon = node.find(':');
  return colon == std::string::npos ? std::make_pair(std::string(), node)
                                    : std::make_pair(node.substr(0, colon), node.substr(colon + 1));
}

// the cell of an instance of the block
std::string cell_name_of(const sm::parasitics::VerilogModule &design, const std::string &instance) {
  auto found = design.instances.find(instance);
  if (found == design.instances.end()) throw std::runtime_error("instance " + instance + " is not in " + design.source);
  return found->second.first;
}

// side levels as INSTANCE:PIN=0 or INSTANCE:PIN=1, by instance and pin
std::map<std::string, std::map<std::string, bool>> read_sides(const std::vector<std::string> &texts,
                                                              const sm::parasitics::VerilogModule &design) {
  std::map<std::string, std::map<std::string, bool>> sides;
  for (const auto &text : texts) {
    auto equals = text.rfind('=');
    auto [instance, pin] = split_pin(equals == std::string::npos ? text : text.substr(0, equals));
    std::string level = equals == std::string::npos ? std::string() : text.substr(equals + 1);
    if (instance.empty() || pin.empty() || (level != "0" && level != "1"))
      throw std::runtime_error("side level " + text + " is not INSTANCE:PIN=0 or INSTANCE:PIN=1");
    cell_name_of(design, instance);
    if (sides[instance].count(pin)) throw std::runtime_error("side level " + instance + ":" + pin + " is given twice");
    sides[instance][pin] = level == "1";
  }
  return sides;
}

// the stage of every routed net, for each timing group of its driver, each edge and each input slew of the
// grid or each one given; each sink loaded with its receiver capacitance, or with its settled pin capacitance
int run(const std::string &spef_path, const std::string &verilog_path, const std::vector<std::string> &liberty_paths,
        const std::string &corner, const std::string &out, const std::vector<double> &given_slews,
        const std::string &sink_load, const std::vector<std::string> &side_texts) {
  auto nets = sm::parasitics::read_spef(spef_path);
  auto design = sm::parasitics::read_structural_verilog(verilog_path);
  sm::parasitics::check_pins(nets, design);
  bool receivers = sink_load == "receiver";
  if (!receivers && !side_texts.empty()) throw std::runtime_error("side levels serve only the receiver loads");
  auto sides = read_sides(side_texts, design);

  std::vector<sm::liberty::Group> libraries;
  std::map<std::string, std::pair<sm::liberty::Group, std::size_t>> cells;
  double lower = -1, upper = -1;
  for (const auto &path : liberty_paths) {
    auto library = sm::liberty::parse_file(path);
    for (const char *edge : {"rise", "fall"}) {
      double low = number_of(library, std::string("slew_lower_threshold_pct_") + edge) / 100;
      double high = number_of(library, std::string("slew_upper_threshold_pct_") + edge) / 100;
      if (lower < 0) lower = low, upper = high;
      if (low != lower || high != upper) throw std::runtime_error(path + ": the slew thresholds differ by edge or library");
    }
    for (const auto *cell : library.groups_of("cell")) cells[cell->args.at(0)] = {*cell, libraries.size()};
    libraries.push_back(std::move(library));
  }
  if (lower < 0) throw std::runtime_error("smceff needs a written library");

  auto cell_of = [&](const std::string &instance) -> const sm::liberty::Group & {
    auto name = cell_name_of(design, instance);
    auto cell = cells.find(name);
    if (cell == cells.end()) throw std::runtime_error("cell " + name + " is in no library given");
    return cell->second.first;
  };
  auto derate_of = [&](const std::string &instance) {
    return sm::ceff::receiver_derate(libraries.at(cells.at(cell_name_of(design, instance)).second));
  };

  // every level names an input of its cell
  for (const auto &[instance, levels] : sides)
    for (const auto &[side, level] : levels) {
      const auto *input = cell_of(instance).group("pin", side);
      if (!input || text_of(*input, "direction") != "input")
        throw std::runtime_error("side level " + instance + ":" + side + " names no input of " + cell_name_of(design, instance));
    }

  std::string csv =
      "corner,net,driver,related_pin,when,edge,input_slew_ns,total_pf,ceff_pf,c1_pf,r_kohm,c2_pf,steps,sink,"
      "driver_delay_ns,wire_ns,elmore_ns,delay_ns,slew_ns,delay_total_c_ns,knee,imax_pf_per_ns,start_ns,rise_ns,"
      "sink_load,receiver_state,receiver_pf,pin_pf,receiver_passes\n";
  auto value = [](const std::map<std::string, double> &values, const std::string &node) {
    auto found = values.find(node);
    return found == values.end() ? std::string() : sm::deck::format_number(found->second);
  };
  int rows = 0;
  for (const auto &net : nets) {
    auto [driver_instance, driver_pin] = split_pin(net.driver);
    if (driver_instance.empty()) throw std::runtime_error("net " + net.name + " is driven by a port");
    const auto *pin = cell_of(driver_instance).group("pin", driver_pin);
    if (!pin) throw std::runtime_error("net " + net.name + ": the driver's cell has no pin " + driver_pin);

    std::vector<std::string> sinks;
    for (const auto &[node, direction] : net.pins)
      if (node != net.driver) sinks.push_back(node);

    for (const char *edge : {"rise", "fall"}) {
      // a rising net gives each sink a rising input; a port takes no load
      sm::ceff::RcTree wire{net.name, net.driver, net.capacitance, net.resistors};
      sm::ceff::RcTree settled = wire;
      std::vector<sm::ceff::Receiver> loads;
      std::map<std::string, std::string> state_of;
      std::map<std::string, double> pin_of;
      for (const auto &sink : sinks) {
        auto [instance, sink_pin] = split_pin(sink);
        if (instance.empty()) {
          state_of[sink] = receivers ? "port" : "";
          continue;
        }
        const auto &cell = cell_of(instance);
        const auto *input = cell.group("pin", sink_pin);
        if (!input) throw std::runtime_error("net " + net.name + ": no pin " + sink);
        pin_of[sink] = number_of(*input, std::string(edge) + "_capacitance");
        settled.capacitance[sink] += pin_of[sink];
        if (!receivers) continue;
        auto found = sides.find(instance);
        try {
          auto choice = sm::ceff::choose_receiver(cell, instance, sink_pin, std::string(edge) == "rise",
                                                  found == sides.end() ? std::map<std::string, bool>() : found->second);
          state_of[sink] = choice.state;
          loads.push_back({sink, choice.table, pin_of[sink], derate_of(instance)});
        } catch (const sm::ceff::CeffError &error) {
          throw std::runtime_error("net " + net.name + ", " + edge + ": " + error.what());
        }
      }

      for (const auto *timing : pin->groups_of("timing")) {
        auto type = text_of(*timing, "timing_type");
        if (!type.empty() && type != "combinational") continue;
        const auto *delay_group = timing->group(std::string("cell_") + edge);
        const auto *slew_group = timing->group(std::string(edge) + "_transition");
        if (!delay_group || !slew_group) throw std::runtime_error("net " + net.name + ": the driver's arc lacks a table");
        auto delay = sm::liberty::read_table(*delay_group);
        auto slew = sm::liberty::read_table(*slew_group);
        for (double input_slew : given_slews.empty() ? delay.index_1 : given_slews) {
          sm::ceff::Stage stage;
          std::map<std::string, double> receiver_pf;
          int passes = 0;
          if (receivers) {
            auto solved = sm::ceff::receiver_stage(wire, sinks, loads, delay, slew, input_slew, lower, upper);
            stage = solved.stage;
            receiver_pf = solved.load;
            passes = solved.passes;
          } else {
            stage = sm::ceff::stage(settled, sinks, delay, slew, input_slew, lower, upper);
          }
          auto where = "net " + net.name + " at total capacitance";
          double total_delay = sm::ceff::table_value(delay, input_slew, stage.total, where);
          for (const auto &sink : stage.sinks) {
            csv += corner + "," + net.name + "," + net.driver + "," + text_of(*timing, "related_pin") + "," +
                   text_of(*timing, "when") + "," + edge + "," + sm::deck::format_number(input_slew) + "," +
                   sm::deck::format_number(stage.total) + "," + sm::deck::format_number(stage.ceff) + "," +
                   sm::deck::format_number(stage.pi.c1) + "," + sm::deck::format_number(stage.pi.r) + "," +
                   sm::deck::format_number(stage.pi.c2) + "," + std::to_string(stage.steps) + "," + sink.node + "," +
                   sm::deck::format_number(stage.driver_delay) + "," + sm::deck::format_number(sink.wire) + "," +
                   sm::deck::format_number(sink.elmore) + "," + sm::deck::format_number(sink.delay) + "," +
                   sm::deck::format_number(sink.slew) + "," + sm::deck::format_number(total_delay + sink.wire) + "," +
                   sm::deck::format_number(stage.driver.knee) + "," + sm::deck::format_number(stage.driver.imax) + "," +
                   sm::deck::format_number(stage.driver.start) + "," + sm::deck::format_number(stage.driver.rise) + "," +
                   sink_load + "," + state_of[sink.node] + "," + value(receiver_pf, sink.node) + "," +
                   value(pin_of, sink.node) + "," + (receivers ? std::to_string(passes) : std::string()) + "\n";
            ++rows;
          }
        }
      }
    }
  }
  fs::create_directories(fs::path(out).parent_path());
  sm::deck::write_text(out, csv);
  std::cout << "smceff: " << corner << ": " << nets.size() << " routed nets, " << rows << " sink rows with " << sink_load
            << " sink loads in " << out << "\n";
  return 0;
}

// a node of the route as a SPICE node: the driver's pin is n_out
std::string spice_node(const std::string &node, const std::string &driver) {
  if (node == driver) return "n_out";
  std::string out = "n_";
  for (char c : node) out += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
  return out;
}

// a driver cell's netlist, its ports tied for one input and its output
struct Driver {
  std::string cell, netlist, subckt, connections;
};

Driver driver_of(const std::string &cell, const std::string &input, const std::string &output,
                 const std::vector<std::string> &low, const std::vector<std::string> &high) {
  Driver driver{cell, fs::absolute("cells/" + cell + ".spice").string(), "", ""};
  auto subckt = sm::deck::find_subckt(driver.netlist, cell);
  driver.subckt = subckt.name;
  for (const auto &port : subckt.ports) {
    std::string node;
    if (port == input) node = "n_in";
    else if (port == output) node = "n_out";
    else if (port == "VPWR" || port == "VPB") node = "vpwr";
    else if (port == "VGND" || port == "VNB") node = "vgnd";
    else if (std::find(low.begin(), low.end(), port) != low.end()) node = "vgnd";
    else if (std::find(high.begin(), high.end(), port) != high.end()) node = "vpwr";
    else throw std::runtime_error(cell + ": port " + port + " is neither the swept input, the output nor tied");
    driver.connections += node + " ";
  }
  return driver;
}

// one sweep point: the engine's stage and the deck of the same driver, net and loads
struct SweepPoint {
  std::size_t group = 0;  // a candidate of the shielded route, or a routed net after them
  std::string edge;
  double slew = 0, load = 0;
  double total = 0, ceff = 0, d_driver = 0, driver_slew = 0;
  std::vector<std::string> sinks;
  std::vector<sm::ceff::StageSink> stage;
  std::vector<std::optional<double>> d_total;
  std::size_t job = 0;
  std::string failure;  // the engine's, where it gave no stage
};

struct SweepSetup {
  std::string corner, models, deck_template;
  double vdd = 0, temperature = 0, lower = 0, upper = 0;
};

// the deck: a straight ramp over the whole swing, and a stop well past the slowest time constant
sm::pool::Job sweep_job(const SweepSetup &setup, const Driver &driver, const sm::ceff::RcTree &tree,
                        const std::vector<std::string> &sinks, bool output_rise, bool input_rise, double input_slew,
                        double total_kohm, double total_pf, const std::string &title, const std::string &name) {
  double ramp = input_slew / (setup.upper - setup.lower), start = 0.05;
  double tau = (0.3 + total_kohm) * total_pf;
  double stop = start + ramp + 20 * tau + 0.5;
  double step_ns = std::max(2e-4, std::min(ramp, tau + 0.01) / 50);
  std::string route, measures, results;
  int index = 0;
  for (const auto &[a, b, r] : tree.resistors)
    route += "r" + std::to_string(++index) + " " + spice_node(a, tree.root) + " " + spice_node(b, tree.root) + " " +
             sm::deck::format_number(r * 1e3) + "\n";
  index = 0;
  for (const auto &[node, c] : tree.capacitance)
    if (c > 0)
      route += "c" + std::to_string(++index) + " " + spice_node(node, tree.root) + " 0 " +
               sm::deck::format_number(c * 1e-12) + "\n";
  const char *edge = output_rise ? "rise" : "fall";
  auto volts = [&](double fraction) { return sm::deck::format_number(setup.vdd * fraction); };
  for (std::size_t k = 0; k < sinks.size(); ++k) {
    auto node = "v(" + spice_node(sinks[k], tree.root) + ")", id = std::to_string(k);
    measures += "meas tran t_s" + id + " when " + node + "=" + volts(0.5) + " " + edge + "=1\n";
    measures += "meas tran t_lo" + id + " when " + node + "=" + volts(setup.lower) + " " + edge + "=1\n";
    measures += "meas tran t_hi" + id + " when " + node + "=" + volts(setup.upper) + " " + edge + "=1\n";
    measures += "let v_s" + id + " = " + node + "[length(" + node + ") - 1]\n";
    for (const char *key : {"t_s", "t_lo", "t_hi", "v_s"})
      results += std::string(results.empty() ? "" : " ") + key + id + "=$&" + key + id;
  }
  std::map<std::string, std::string> fields = {
      {"title", title + " " + setup.corner}, {"models", setup.models}, {"netlist", driver.netlist},
      {"temp", sm::deck::format_number(setup.temperature)}, {"vdd", sm::deck::format_number(setup.vdd)},
      {"v_start", input_rise ? "0" : volts(1)}, {"v_end", input_rise ? volts(1) : "0"},
      {"t_start", sm::deck::format_number(start * 1e-9)}, {"t_end", sm::deck::format_number((start + ramp) * 1e-9)},
      {"connections", driver.connections}, {"subckt", driver.subckt}, {"route", route},
      {"step", sm::deck::format_number(step_ns * 1e-9)}, {"stop", sm::deck::format_number(stop * 1e-9)},
      {"v_half", volts(0.5)}, {"edge", edge}, {"input_edge", input_rise ? "rise" : "fall"},
      {"measures", measures}, {"results", results}};
  sm::pool::Job job;
  job.name = name;
  job.deck = sm::deck::fill(setup.deck_template, fields);
  job.expect.points = 1;
  job.expect.keys = {"t_in", "t_near"};
  job.expect.positive_keys = {"t_in", "t_near"};
  for (std::size_t k = 0; k < sinks.size(); ++k)
    for (const char *key : {"t_s", "t_lo", "t_hi", "v_s"}) {
      job.expect.keys.push_back(key + std::to_string(k));
      if (std::string(key) != "v_s") job.expect.positive_keys.push_back(key + std::to_string(k));
    }
  job.cost = stop / step_ns;
  return job;
}

// sm_buf_8 driving candidates of the shielded route, and the other routed nets driven by their own cells, against
// direct ngspice runs
int sweep(const std::string &candidates_path, const std::string &routes_path, const std::string &verilog_path,
          const std::string &liberty_path, const std::string &corner, const std::string &out,
          const sm::pool::Options &options) {
  toml::table spec;
  try {
    spec = toml::parse_file(candidates_path);
  } catch (const toml::parse_error &error) {
    throw std::runtime_error(candidates_path + ": " + std::string(error.description()));
  }
  auto number = [&](const char *key) {
    auto value = spec[key].value<double>();
    if (!value || !(*value > 0)) throw std::runtime_error(candidates_path + ": " + key + " is not a positive number");
    return *value;
  };
  double stub_um = number("stub_um"), width_um = number("width_um");
  int sections = static_cast<int>(number("sections"));
  std::vector<std::pair<double, double>> candidates;
  if (auto *list = spec["candidates"].as_array())
    for (const auto &item : *list) {
      auto *pair = item.as_array();
      auto r = pair && pair->size() == 2 ? (*pair)[0].value<double>() : std::nullopt;
      auto c = pair && pair->size() == 2 ? (*pair)[1].value<double>() : std::nullopt;
      if (!r || !c || !(*r > 0) || !(*c >= 0)) throw std::runtime_error(candidates_path + ": a candidate is not [kOhm, fF]");
      candidates.emplace_back(*r, *c);
    }
  std::vector<double> steps;
  if (auto *list = spec["load_steps"].as_array())
    for (const auto &item : *list) {
      auto value = item.value<double>();
      if (!value || !(*value > 0)) throw std::runtime_error(candidates_path + ": a load step is not positive");
      steps.push_back(*value);
    }
  if (candidates.empty() || steps.empty()) throw std::runtime_error(candidates_path + ": no candidates or load steps");

  // the other routed nets: the driver's swept input, and its other inputs tied low or high
  struct NetSweep {
    std::string name, input;
    std::vector<std::string> low, high;
  };
  std::vector<NetSweep> net_sweeps;
  auto strings = [&](const toml::node_view<toml::node> &view, const std::string &what) {
    std::vector<std::string> out;
    if (!view) return out;
    auto *list = view.as_array();
    if (!list) throw std::runtime_error(candidates_path + ": " + what + " is not a list of pins");
    for (const auto &item : *list) {
      auto text = item.value<std::string>();
      if (!text) throw std::runtime_error(candidates_path + ": " + what + " holds a value that is not a pin name");
      out.push_back(*text);
    }
    return out;
  };
  if (auto *list = spec["net"].as_array())
    for (auto &item : *list) {
      auto *table = item.as_table();
      if (!table) throw std::runtime_error(candidates_path + ": a [[net]] entry is not a table");
      toml::node_view<toml::node> view{table};
      auto name = view["name"].value<std::string>(), input = view["input"].value<std::string>();
      if (!name || !input) throw std::runtime_error(candidates_path + ": a [[net]] entry lacks name or input");
      for (const auto &[key, value] : *table)
        if (key != "name" && key != "input" && key != "low" && key != "high")
          throw std::runtime_error(candidates_path + ": net " + *name + " has the unknown key " + std::string(key.str()));
      net_sweeps.push_back({*name, *input, strings(view["low"], "net " + *name + " low"),
                            strings(view["high"], "net " + *name + " high")});
    }

  // the corner's library: conditions, thresholds, the drivers' tables and the mux's slews onto net m
  auto library = sm::liberty::parse_file(liberty_path);
  SweepSetup setup;
  setup.corner = corner;
  setup.lower = number_of(library, "slew_lower_threshold_pct_rise") / 100;
  setup.upper = number_of(library, "slew_upper_threshold_pct_rise") / 100;
  double max_transition = number_of(library, "default_max_transition");
  const auto *conditions = library.groups_of("operating_conditions").empty() ? nullptr : library.groups_of("operating_conditions")[0];
  if (!conditions) throw std::runtime_error(liberty_path + " has no operating_conditions");
  setup.vdd = number_of(*conditions, "voltage");
  setup.temperature = number_of(*conditions, "temperature");
  auto timing_of = [&](const std::string &cell_name, const std::string &pin_name,
                       const std::string &related) -> const sm::liberty::Group & {
    const auto *cell = library.group("cell", cell_name);
    const auto *pin = cell ? cell->group("pin", pin_name) : nullptr;
    if (pin)
      for (const auto *timing : pin->groups_of("timing"))
        if (text_of(*timing, "related_pin") == related && text_of(*timing, "when").empty()) return *timing;
    throw std::runtime_error(liberty_path + " has no arc of " + cell_name + " from " + related + " to " + pin_name);
  };
  auto table_of = [&](const std::string &cell_name, const std::string &pin_name, const std::string &related,
                      const std::string &name) {
    if (const auto *table = timing_of(cell_name, pin_name, related).group(name)) return sm::liberty::read_table(*table);
    throw std::runtime_error(liberty_path + " has no " + name + " of " + cell_name + " " + related + " to " + pin_name);
  };
  auto pin_capacitance = [&](const std::string &cell_name, const std::string &pin_name, const std::string &key) {
    const auto *cell = library.group("cell", cell_name);
    const auto *pin = cell ? cell->group("pin", pin_name) : nullptr;
    if (!pin) throw std::runtime_error(liberty_path + " has no pin " + pin_name + " of " + cell_name);
    return number_of(*pin, key);
  };

  auto routes = sm::parasitics::read_routes(routes_path);
  auto design = sm::parasitics::read_structural_verilog(verilog_path);
  auto technology = sm::parasitics::read_technology_lef(sm::deck::expand_environment(routes.technology.at("tt_025C_1v80")));
  auto routed = sm::parasitics::build_nets(routes, corner);
  auto cell_of = [&](const std::string &instance) { return cell_name_of(design, instance); };
  double m_load = 0;
  for (const auto &net : routed)
    if (net.name == "m") {
      m_load = net.total_pf;
      for (const auto &[node, direction] : net.pins)
        if (node != net.driver) {
          auto [instance, pin] = split_pin(node);
          m_load += pin_capacitance(cell_of(instance), pin, "capacitance");
        }
    }
  if (!(m_load > 0)) throw std::runtime_error(routes_path + " has no net m");

  // the input slews: the three that sm_mux2_1 gives onto net m, at each edge
  std::map<std::string, std::vector<double>> slews_of;
  for (const char *edge : {"rise", "fall"}) {
    auto mux = table_of("sm_mux2_1", "X", "A0", std::string(edge) + "_transition");
    std::vector<double> slews;
    for (double input : mux.index_1) slews.push_back(sm::table::interpolate(mux, input, m_load));
    std::sort(slews.begin(), slews.end());
    slews_of[edge] = {slews.front(), slews[slews.size() / 2], slews.back()};
  }

  auto section = corner.substr(0, corner.find('_'));
  setup.models = sm::deck::model_lines(sm::deck::pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice", section);
  setup.deck_template = sm::deck::read_text("decks/sizing.sp");

  std::vector<SweepPoint> points;
  std::vector<sm::pool::Job> jobs;
  std::vector<std::string> group_names;
  std::vector<double> group_kohm;
  auto add_point = [&](SweepPoint point, const Driver &driver, const sm::ceff::RcTree &tree, const std::string &edge,
                       bool input_rise, const sm::table::Table &delay, const sm::table::Table &slew,
                       double total_kohm, const std::string &title) {
    // a net whose Ceff does not settle is a miss of the method at that point, and has no deck
    sm::ceff::Stage stage;
    try {
      stage = sm::ceff::stage(tree, point.sinks, delay, slew, point.slew, setup.lower, setup.upper);
    } catch (const sm::ceff::CeffError &error) {
      point.failure = error.what();
      point.total = sm::ceff::total_capacitance(tree);
      points.push_back(point);
      return;
    }
    point.total = stage.total;
    point.ceff = stage.ceff;
    point.d_driver = stage.driver_delay;
    point.driver_slew = stage.driver_slew;
    point.stage = stage.sinks;
    for (const auto &sink : stage.sinks)
      point.d_total.push_back(point.total <= delay.index_2.back()
                                  ? std::optional<double>(sm::ceff::table_value(delay, point.slew, point.total, tree.net) +
                                                          sink.delay - stage.driver_delay)
                                  : std::nullopt);
    point.job = jobs.size();
    jobs.push_back(sweep_job(setup, driver, tree, point.sinks, edge == "rise", input_rise, point.slew, total_kohm,
                             point.total, title, "sizing_g" + std::to_string(point.group) + "_" + edge + "_" +
                             std::to_string(points.size())));
    points.push_back(point);
  };

  // the shielded route's candidates, with the external load on Y
  auto buf = driver_of("sm_buf_8", "A", "X", {}, {});
  for (std::size_t k = 0; k < candidates.size(); ++k) {
    auto [kohm, far_ff] = candidates[k];
    std::ostringstream name;
    name << "candidate " << kohm << " kOhm " << far_ff << " fF";
    group_names.push_back(name.str());
    sm::parasitics::Routes one{routes.source, routes.technology, {}};
    double length = kohm * 1e3 * width_um / technology.at("li1").rpersq;
    one.nets.push_back({"y_drv", "u_drv:X",
                        {{"u_drv:X", "y_drv:1", "met1", stub_um, 0.14, 1}, {"y_drv:1", "Y", "li1", length, width_um, sections}},
                        {{"Y", far_ff}}});
    auto net = sm::parasitics::build_nets(one, corner).at(0);
    group_kohm.push_back(net.total_kohm);
    for (const std::string edge : {"rise", "fall"}) {
      auto delay = table_of("sm_buf_8", "X", "A", "cell_" + edge);
      auto slew = table_of("sm_buf_8", "X", "A", edge + "_transition");
      for (double input_slew : slews_of[edge])
        for (double step : steps) {
          SweepPoint point;
          point.group = k;
          point.edge = edge;
          point.slew = input_slew;
          point.load = step * delay.index_2.front();
          point.sinks = {"Y"};
          sm::ceff::RcTree tree{net.name, net.driver, net.capacitance, net.resistors};
          tree.capacitance["Y"] += point.load;
          std::ostringstream title;
          title << "sm_buf_8 " << name.str() << " " << edge << " slew " << input_slew << " load " << point.load;
          add_point(point, buf, tree, edge, edge == "rise", delay, slew, net.total_kohm, title.str());
        }
    }
  }

  // the other routed nets, into their sinks' pin capacitance for the edge
  for (const auto &sweep_net : net_sweeps) {
    auto found = std::find_if(routed.begin(), routed.end(), [&](const auto &net) { return net.name == sweep_net.name; });
    if (found == routed.end()) throw std::runtime_error(candidates_path + ": net " + sweep_net.name + " is not in " + routes_path);
    const auto &net = *found;
    auto [instance, output] = split_pin(net.driver);
    if (instance.empty()) throw std::runtime_error("net " + net.name + " is driven by a port");
    auto cell = cell_of(instance);
    auto driver = driver_of(cell, sweep_net.input, output, sweep_net.low, sweep_net.high);
    auto sense = text_of(timing_of(cell, output, sweep_net.input), "timing_sense");
    if (sense != "positive_unate" && sense != "negative_unate")
      throw std::runtime_error(liberty_path + ": the arc of " + cell + " from " + sweep_net.input + " is not unate");
    std::size_t group = group_names.size();
    group_names.push_back("net " + net.name);
    group_kohm.push_back(net.total_kohm);
    for (const std::string edge : {"rise", "fall"}) {
      auto delay = table_of(cell, output, sweep_net.input, "cell_" + edge);
      auto slew = table_of(cell, output, sweep_net.input, edge + "_transition");
      sm::ceff::RcTree tree{net.name, net.driver, net.capacitance, net.resistors};
      std::vector<std::string> sinks;
      for (const auto &[node, direction] : net.pins)
        if (node != net.driver) {
          auto [sink_instance, pin] = split_pin(node);
          if (sink_instance.empty()) throw std::runtime_error("net " + net.name + " reaches the port " + node);
          tree.capacitance[node] += pin_capacitance(cell_of(sink_instance), pin, edge + "_capacitance");
          sinks.push_back(node);
        }
      bool input_rise = (edge == "rise") == (sense == "positive_unate");
      for (double input_slew : slews_of[edge]) {
        SweepPoint point;
        point.group = group;
        point.edge = edge;
        point.slew = input_slew;
        point.sinks = sinks;
        std::ostringstream title;
        title << cell << " net " << net.name << " " << edge << " slew " << input_slew;
        add_point(point, driver, tree, edge, input_rise, delay, slew, net.total_kohm, title.str());
      }
    }
  }

  auto results = sm::pool::run(jobs, options);
  double cpu = 0;
  int cached = 0;
  for (const auto &result : results) {
    cpu += result.ngspice_cpu_seconds;
    cached += result.cached ? 1 : 0;
  }

  // every point, up to the first load of its candidate, edge and slew whose far end reaches the limit
  std::string csv = "corner,group,r_kohm,edge,input_slew_ns,y_load_pf,sink,total_pf,ceff_pf,wire_ns,slew_ceff_ns,slew_ngspice_ns,"
                    "d_ngspice_ns,d_ceff_ns,d_total_ns,error_ceff,error_total,separation,error_slew,near_ngspice_ns,"
                    "near_ceff_ns,wire_ngspice_ns,slew_rss_ns,error_slew_rss\n";
  struct Worst {
    double ceff = 0, total = 0, slew = 0, separation = 1e9, limit = 0;
    int count = 0, failures = 0;
  };
  std::map<std::size_t, Worst> worst;
  std::map<std::tuple<std::size_t, std::string, double>, bool> reached;
  auto head = [&](const SweepPoint &point) {
    return corner + "," + group_names[point.group] + "," + sm::deck::format_number(group_kohm[point.group]) + "," +
           point.edge + "," + sm::deck::format_number(point.slew) + "," + sm::deck::format_number(point.load) + ",";
  };
  for (const auto &point : points) {
    if (!point.failure.empty()) {
      ++worst[point.group].failures;
      csv += head(point) + "," + sm::deck::format_number(point.total) + ",,,,,,,,,,,,,,,,\n";
      std::cout << "sweep: " << corner << " " << group_names[point.group] << " " << point.edge << " slew " << point.slew
                << " ns load " << point.load << " pF: " << point.failure << "\n";
      continue;
    }
    const auto &line = results[point.job].points.at(0);
    auto key = std::make_tuple(point.group, point.edge, point.slew);
    if (reached[key]) continue;
    double rail = point.edge == "rise" ? setup.vdd : 0;
    for (std::size_t k = 0; k < point.sinks.size(); ++k) {
      auto id = std::to_string(k);
      if (std::fabs(line.at("v_s" + id) - rail) > 0.01 * setup.vdd)
        throw std::runtime_error(jobs[point.job].name + ": sink " + point.sinks[k] + " ends at " +
                                 sm::deck::format_number(line.at("v_s" + id)) + " V, not settled at its rail");
      double sink_slew = std::fabs(line.at("t_hi" + id) - line.at("t_lo" + id)) * 1e9;
      if (point.load > 0 && sink_slew >= max_transition) {
        reached[key] = true;
        auto &limit = worst[point.group].limit;
        limit = limit > 0 ? std::min(limit, point.load) : point.load;
      }
      double d_ngspice = (line.at("t_s" + id) - line.at("t_in")) * 1e9;
      const auto &sink = point.stage.at(k);
      double error_ceff = (sink.delay - d_ngspice) / d_ngspice, error_slew = (sink.slew - sink_slew) / sink_slew;

      // the first engine's slew rule, kept beside the driver model's for comparison
      double rss = sm::ceff::sink_slew(point.driver_slew, sink.elmore, setup.lower, setup.upper);
      auto &w = worst[point.group];
      w.ceff = std::max(w.ceff, std::fabs(error_ceff));
      w.slew = std::max(w.slew, std::fabs(error_slew));
      ++w.count;
      std::string total = "", error_total = "", separation = "";
      if (point.d_total[k]) {
        double e = (*point.d_total[k] - d_ngspice) / d_ngspice, sep = (*point.d_total[k] - sink.delay) / d_ngspice;
        w.total = std::max(w.total, std::fabs(e));
        w.separation = std::min(w.separation, sep);
        total = sm::deck::format_number(*point.d_total[k]);
        error_total = sm::deck::format_number(e);
        separation = sm::deck::format_number(sep);
      }
      csv += head(point) + point.sinks[k] + "," + sm::deck::format_number(point.total) + "," +
             sm::deck::format_number(point.ceff) + "," + sm::deck::format_number(sink.delay - point.d_driver) + "," +
             sm::deck::format_number(sink.slew) + "," + sm::deck::format_number(sink_slew) + "," +
             sm::deck::format_number(d_ngspice) + "," + sm::deck::format_number(sink.delay) + "," + total + "," +
             sm::deck::format_number(error_ceff) + "," + error_total + "," + separation + "," +
             sm::deck::format_number(error_slew) + "," +
             sm::deck::format_number((line.at("t_near") - line.at("t_in")) * 1e9) + "," +
             sm::deck::format_number(point.d_driver) + "," +
             sm::deck::format_number((line.at("t_s" + id) - line.at("t_near")) * 1e9) + "," +
             sm::deck::format_number(rss) + "," + sm::deck::format_number((rss - sink_slew) / sink_slew) + "\n";
    }
  }
  fs::create_directories(fs::path(out).parent_path());
  sm::deck::write_text(out, csv);
  std::cout << std::setprecision(4);
  for (const auto &[k, w] : worst)
    std::cout << "sweep: " << corner << " " << group_names[k] << ": " << w.count << " points, worst Ceff error "
              << w.ceff * 100 << "%, worst total-C error " << w.total * 100 << "%, least separation "
              << (w.separation < 1e8 ? w.separation * 100 : NAN) << "%, worst sink slew error " << w.slew * 100 << "%"
              << (w.limit > 0 ? ", far slew at default_max_transition from " + sm::deck::format_number(w.limit) + " pF on Y"
                              : std::string())
              << (w.failures ? ", " + std::to_string(w.failures) + " points without a settled Ceff" : std::string())
              << (w.ceff <= 0.09 && !w.failures ? ", within 9%" : ", past 9%") << "\n";
  std::cout << "sweep: " << corner << ": " << jobs.size() << " decks (" << cached << " cached), ngspice " << cpu << " s CPU\n";
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  CLI::App app{"smceff: effective capacitance and stage delays of the routed nets"};
  app.require_subcommand(1);
  std::string spef, verilog = "macro/sampledmacro.v", corner, out;
  std::vector<std::string> liberty_paths;
  auto *stages_command = app.add_subcommand("stages", "every routed stage of the block at one corner");
  stages_command->add_option("--spef", spef)->required();
  stages_command->add_option("--verilog", verilog);
  stages_command->add_option("--liberty", liberty_paths, "a written library of the corner")->required();
  stages_command->add_option("--corner", corner)->required();
  stages_command->add_option("--out", out)->required();
  std::vector<double> slews;
  stages_command->add_option("--slew", slews, "an input slew of the drivers in ns, in place of their grids");
  std::string sink_load = "receiver";
  std::vector<std::string> sides;
  stages_command->add_option("--sink-load", sink_load, "receiver: receiver capacitance; settled: settled pin capacitance")
      ->check(CLI::IsMember({"receiver", "settled"}));
  stages_command->add_option("--side", sides, "the level of an input of a sink's cell, INSTANCE:PIN=0 or INSTANCE:PIN=1");

  std::string candidates = "tests/cases/ceff/sizing/candidates.toml", routes = "macro/routes.toml", liberty;
  sm::pool::Options options;
  auto *sweep_command = app.add_subcommand("sweep", "sm_buf_8 into candidates of the shielded route, against ngspice");
  sweep_command->add_option("--candidates", candidates);
  sweep_command->add_option("--routes", routes, "the route file whose technology files and nets serve");
  sweep_command->add_option("--verilog", verilog);
  sweep_command->add_option("--liberty", liberty, "the corner's library of own cells")->required();
  sweep_command->add_option("--corner", corner)->required();
  sweep_command->add_option("--out", out)->required();
  sweep_command->add_option("--jobs", options.jobs);
  sweep_command->add_option("--cache", options.cache_dir);
  sweep_command->add_option("--run-root", options.run_root);

  CLI11_PARSE(app, argc, argv);
  try {
    if (*stages_command) return run(spef, verilog, liberty_paths, corner, out, slews, sink_load, sides);
    if (*sweep_command) {
      options.spiceinit = sm::deck::pdk_root() + "/sky130A/libs.tech/ngspice/spinit";
      return sweep(candidates, routes, verilog, liberty, corner, out, options);
    }
  } catch (const sm::pool::JobFailed &error) {
    std::cerr << "smceff: deck " << error.deck << " failed: " << error.why << "\n";
    return 1;
  } catch (const std::exception &error) {
    std::cerr << "smceff: " << error.what() << "\n";
    return 1;
  }
  return 1;
}
