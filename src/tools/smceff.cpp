#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <optional>
#include <map>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>
#include <toml++/toml.hpp>

#include "ceff/ceff.hpp"
#include "deck/deck.hpp"
#include "liberty/liberty.hpp"
#include "parasitics/parasitics.hpp"
#include "pool/pool.hpp"

namespace fs = std::filesystem;

namespace {

std::string text_of(const sm::liberty::Group &group, const std::string &key) {
  auto attribute = group.attribute(key);
  return attribute && !attribute->values.empty() ? attribute->values[0] : std::string();
}

double number_of(const sm::liberty::Group &group, const std::string &key, const std::string &where) {
  auto text = text_of(group, key);
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception &) {
    used = 0;
  }
  if (used == 0 || used != text.size()) throw std::runtime_error(where + " has no number " + key);
  return value;
}

// the stage of every routed net, for each timing group of its driver, each edge and each input slew of the
// grid or each one given
int run(const std::string &spef_path, const std::string &verilog_path, const std::vector<std::string> &liberty_paths,
        const std::string &corner, const std::string &out, const std::vector<double> &given_slews) {
  auto nets = sm::parasitics::read_spef(spef_path);
  auto design = sm::parasitics::read_structural_verilog(verilog_path);
  sm::parasitics::check_pins(nets, design);

  std::map<std::string, sm::liberty::Group> cells;
  double lower = -1, upper = -1;
  for (const auto &path : liberty_paths) {
    auto library = sm::liberty::parse_file(path);
    for (const char *edge : {"rise", "fall"}) {
      double low = number_of(library, std::string("slew_lower_threshold_pct_") + edge, path) / 100;
      double high = number_of(library, std::string("slew_upper_threshold_pct_") + edge, path) / 100;
      if (lower < 0) lower = low, upper = high;
      if (low != lower || high != upper) throw std::runtime_error(path + ": the slew thresholds differ by edge or library");
    }
    for (const auto *cell : library.groups_of("cell")) cells[cell->args.at(0)] = *cell;
  }
  if (lower < 0) throw std::runtime_error("smceff needs a written library");

  auto cell_of = [&](const std::string &instance) -> const sm::liberty::Group & {
    auto found = design.instances.find(instance);
    if (found == design.instances.end()) throw std::runtime_error("instance " + instance + " is not in " + verilog_path);
    auto cell = cells.find(found->second.first);
    if (cell == cells.end()) throw std::runtime_error("cell " + found->second.first + " is in no library given");
    return cell->second;
  };
  auto split = [](const std::string &node) {
    auto colon = node.find(':');
    return colon == std::string::npos ? std::make_pair(std::string(), node)
                                      : std::make_pair(node.substr(0, colon), node.substr(colon + 1));
  };

  std::string csv =
      "corner,net,driver,related_pin,when,edge,input_slew_ns,total_pf,ceff_pf,c1_pf,r_kohm,c2_pf,steps,sink,elmore_ns,"
      "delay_ns,slew_ns,delay_total_c_ns\n";
  int rows = 0;
  for (const auto &net : nets) {
    auto [driver_instance, driver_pin] = split(net.driver);
    if (driver_instance.empty()) throw std::runtime_error("net " + net.name + " is driven by a port");
    const auto *pin = cell_of(driver_instance).group("pin", driver_pin);
    if (!pin) throw std::runtime_error("net " + net.name + ": the driver's cell has no pin " + driver_pin);

    std::vector<std::string> sinks;
    for (const auto &[node, direction] : net.pins)
      if (node != net.driver) sinks.push_back(node);

    for (const char *edge : {"rise", "fall"}) {
      // the sinks' pin capacitance for the edge at their nodes
      sm::ceff::RcTree tree{net.name, net.driver, net.capacitance, net.resistors};
      for (const auto &sink : sinks) {
        auto [instance, sink_pin] = split(sink);
        if (instance.empty()) continue;
        const auto *input = cell_of(instance).group("pin", sink_pin);
        if (!input) throw std::runtime_error("net " + net.name + ": no pin " + sink);
        tree.capacitance[sink] += number_of(*input, std::string(edge) + "_capacitance", "pin " + sink);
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
          auto stage = sm::ceff::stage(tree, sinks, delay, slew, input_slew, lower, upper);
          auto where = "net " + net.name + " at total capacitance";
          double total_delay = sm::ceff::table_value(delay, input_slew, stage.total, where);
          for (const auto &sink : stage.sinks) {
            csv += corner + "," + net.name + "," + net.driver + "," + text_of(*timing, "related_pin") + "," +
                   text_of(*timing, "when") + "," + edge + "," + sm::deck::format_number(input_slew) + "," +
                   sm::deck::format_number(stage.total) + "," + sm::deck::format_number(stage.ceff) + "," +
                   sm::deck::format_number(stage.pi.c1) + "," + sm::deck::format_number(stage.pi.r) + "," +
                   sm::deck::format_number(stage.pi.c2) + "," + std::to_string(stage.steps) + "," + sink.node + "," +
                   sm::deck::format_number(sink.elmore) + "," + sm::deck::format_number(sink.delay) + "," +
                   sm::deck::format_number(sink.slew) + "," + sm::deck::format_number(total_delay + sink.elmore) + "\n";
            ++rows;
          }
        }
      }
    }
  }
  fs::create_directories(fs::path(out).parent_path());
  sm::deck::write_text(out, csv);
  std::cout << "smceff: " << corner << ": " << nets.size() << " routed nets, " << rows << " sink rows in " << out << "\n";
  return 0;
}

// a node of the route as a SPICE node: the driver's pin is n_out and the far end n_far
std::string spice_node(const std::string &node, const std::string &driver, const std::string &far) {
  if (node == driver) return "n_out";
  if (node == far) return "n_far";
  std::string out = "n_";
  for (char c : node) out += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
  return out;
}

struct SweepPoint {
  std::size_t candidate = 0;
  std::string edge;
  double slew = 0, load = 0;
  double total = 0, ceff = 0, elmore = 0, d_ceff = 0, d_driver = 0;
  std::optional<double> d_total;
  std::size_t job = 0;
  std::string failure;  // the engine's, where it gave no stage
};

// sm_buf_8 driving candidates of the shielded route, against direct ngspice runs
int sweep(const std::string &candidates_path, const std::string &routes_path, const std::string &liberty_path,
          const std::string &corner, const std::string &out, const sm::pool::Options &options) {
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

  // the corner's library: conditions, thresholds, the driver's tables and the mux's slews onto net m
  auto library = sm::liberty::parse_file(liberty_path);
  double lower = number_of(library, "slew_lower_threshold_pct_rise", liberty_path) / 100;
  double upper = number_of(library, "slew_upper_threshold_pct_rise", liberty_path) / 100;
  double max_transition = number_of(library, "default_max_transition", liberty_path);
  const auto *conditions = library.groups_of("operating_conditions").empty() ? nullptr : library.groups_of("operating_conditions")[0];
  if (!conditions) throw std::runtime_error(liberty_path + " has no operating_conditions");
  double vdd = number_of(*conditions, "voltage", liberty_path), temperature = number_of(*conditions, "temperature", liberty_path);
  auto table_of = [&](const std::string &cell_name, const std::string &pin_name, const std::string &related,
                      const std::string &name) {
    const auto *cell = library.group("cell", cell_name);
    const auto *pin = cell ? cell->group("pin", pin_name) : nullptr;
    if (pin)
      for (const auto *timing : pin->groups_of("timing"))
        if (text_of(*timing, "related_pin") == related && text_of(*timing, "when").empty())
          if (const auto *table = timing->group(name)) return sm::liberty::read_table(*table);
    throw std::runtime_error(liberty_path + " has no " + name + " of " + cell_name + " " + related + " to " + pin_name);
  };

  auto routes = sm::parasitics::read_routes(routes_path);
  auto technology = sm::parasitics::read_technology_lef(sm::deck::expand_environment(routes.technology.at("tt_025C_1v80")));
  double m_load = 0;
  for (const auto &net : sm::parasitics::build_nets(routes, corner))
    if (net.name == "m") m_load = net.total_pf;
  if (!(m_load > 0)) throw std::runtime_error(routes_path + " has no net m");
  for (const auto &[cell, pin] : {std::pair<std::string, std::string>{"sm_buf_8", "A"}, {"sm_tbuf_4", "A"}}) {
    const auto *group = library.group("cell", cell);
    const auto *input = group ? group->group("pin", pin) : nullptr;
    if (!input) throw std::runtime_error(liberty_path + " has no pin " + pin + " of " + cell);
    m_load += number_of(*input, "capacitance", cell + " " + pin);
  }

  auto netlist = fs::absolute("cells/sm_buf_8.spice").string();
  auto subckt = sm::deck::find_subckt(netlist, "sm_buf_8");
  std::string connections;
  for (const auto &port : subckt.ports)
    connections += (port == "A" ? std::string("n_in") : port == "X" ? std::string("n_out")
                    : port == "VPWR" || port == "VPB" ? std::string("vpwr") : std::string("vgnd")) + " ";
  auto section = corner.substr(0, corner.find('_'));
  auto models = sm::deck::model_lines(sm::deck::pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice", section);
  auto deck_template = sm::deck::read_text("decks/sizing.sp");

  std::vector<SweepPoint> points;
  std::vector<sm::pool::Job> jobs;
  for (std::size_t k = 0; k < candidates.size(); ++k) {
    auto [kohm, far_ff] = candidates[k];
    sm::parasitics::Routes one{routes.source, routes.technology, {}};
    double length = kohm * 1e3 * width_um / technology.at("li1").rpersq;
    one.nets.push_back({"y_drv", "u_drv:X",
                        {{"u_drv:X", "y_drv:1", "met1", stub_um, 0.14, 1}, {"y_drv:1", "Y", "li1", length, width_um, sections}},
                        {{"Y", far_ff}}});
    auto net = sm::parasitics::build_nets(one, corner).at(0);
    for (const char *edge : {"rise", "fall"}) {
      auto delay = table_of("sm_buf_8", "X", "A", std::string("cell_") + edge);
      auto slew = table_of("sm_buf_8", "X", "A", std::string(edge) + "_transition");
      auto mux = table_of("sm_mux2_1", "X", "A0", std::string(edge) + "_transition");
      std::vector<double> slews;
      for (double input : mux.index_1) slews.push_back(sm::table::interpolate(mux, input, m_load));
      std::sort(slews.begin(), slews.end());
      for (double input_slew : {slews.front(), slews[slews.size() / 2], slews.back()})
        for (double step : steps) {
          SweepPoint point{k, edge, input_slew, step * delay.index_2.front()};
          sm::ceff::RcTree tree{net.name, net.driver, net.capacitance, net.resistors};
          tree.capacitance["Y"] += point.load;
          // a net whose iteration does not settle is a miss of the method at that point, and has no deck
          sm::ceff::Stage stage;
          try {
            stage = sm::ceff::stage(tree, {"Y"}, delay, slew, input_slew, lower, upper);
          } catch (const sm::ceff::CeffError &error) {
            point.failure = error.what();
            point.total = sm::ceff::total_capacitance(tree);
            points.push_back(point);
            continue;
          }
          point.total = stage.total;
          point.ceff = stage.ceff;
          point.elmore = stage.sinks.at(0).elmore;
          point.d_ceff = stage.sinks.at(0).delay;
          point.d_driver = stage.driver_delay;
          if (point.total <= delay.index_2.back())
            point.d_total = sm::ceff::table_value(delay, input_slew, point.total, net.name) + point.elmore;

          // the deck: a straight ramp over the whole swing, and a stop well past the slowest time constant
          bool rise = std::string(edge) == "rise";
          double ramp = input_slew / (upper - lower), start = 0.05;
          double tau = (0.3 + net.total_kohm) * point.total;
          double stop = start + ramp + 20 * tau + 0.5;
          double step_ns = std::max(2e-4, std::min(ramp, net.total_kohm * far_ff * 1e-3 + 0.01) / 50);
          std::string route;
          int index = 0;
          for (const auto &[a, b, r] : net.resistors)
            route += "r" + std::to_string(++index) + " " + spice_node(a, net.driver, "Y") + " " + spice_node(b, net.driver, "Y") +
                     " " + sm::deck::format_number(r * 1e3) + "\n";
          index = 0;
          for (const auto &[node, c] : tree.capacitance)
            if (c > 0)
              route += "c" + std::to_string(++index) + " " + spice_node(node, net.driver, "Y") + " 0 " +
                       sm::deck::format_number(c * 1e-12) + "\n";
          std::ostringstream title;
          title << "sm_buf_8 candidate " << kohm << " kohm " << far_ff << " fF " << edge << " slew " << input_slew
                << " load " << point.load << " " << corner;
          std::map<std::string, std::string> fields = {
              {"title", title.str()}, {"models", models}, {"netlist", netlist},
              {"temp", sm::deck::format_number(temperature)}, {"vdd", sm::deck::format_number(vdd)},
              {"v_start", rise ? "0" : sm::deck::format_number(vdd)}, {"v_end", rise ? sm::deck::format_number(vdd) : "0"},
              {"t_start", sm::deck::format_number(start * 1e-9)}, {"t_end", sm::deck::format_number((start + ramp) * 1e-9)},
              {"connections", connections}, {"subckt", subckt.name}, {"route", route},
              {"step", sm::deck::format_number(step_ns * 1e-9)}, {"stop", sm::deck::format_number(stop * 1e-9)},
              {"v_half", sm::deck::format_number(vdd / 2)}, {"edge", rise ? "rise" : "fall"},
              {"v_low", sm::deck::format_number(vdd * lower)}, {"v_high", sm::deck::format_number(vdd * upper)}};
          sm::pool::Job job;
          job.name = "sizing_c" + std::to_string(k) + "_" + edge + "_" + std::to_string(points.size());
          job.deck = sm::deck::fill(deck_template, fields);
          job.expect.points = 1;
          job.expect.keys = {"t_in", "t_near", "t_far", "t_low", "t_high", "v_last"};
          job.expect.positive_keys = {"t_in", "t_near", "t_far", "t_low", "t_high"};
          job.cost = stop / step_ns;
          point.job = jobs.size();
          jobs.push_back(job);
          points.push_back(point);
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
  std::string csv = "corner,r_kohm,far_ff,edge,input_slew_ns,y_load_pf,total_pf,ceff_pf,elmore_ns,far_slew_ns,"
                    "d_ngspice_ns,d_ceff_ns,d_total_ns,error_ceff,error_total,separation,near_ngspice_ns,near_ceff_ns,"
                    "wire_ngspice_ns\n";
  struct Worst { double ceff = 0, total = 0; double separation = 1e9; int count = 0, failures = 0; };
  std::map<std::size_t, Worst> worst;
  std::map<std::tuple<std::size_t, std::string, double>, bool> reached;
  for (const auto &point : points) {
    auto [kohm, far_ff] = candidates[point.candidate];
    if (!point.failure.empty()) {
      ++worst[point.candidate].failures;
      csv += corner + "," + sm::deck::format_number(kohm) + "," + sm::deck::format_number(far_ff) + "," + point.edge +
             "," + sm::deck::format_number(point.slew) + "," + sm::deck::format_number(point.load) + "," +
             sm::deck::format_number(point.total) + ",,,,,,,,,,,,\n";
      std::cout << "sweep: " << corner << " candidate " << kohm << " kOhm " << far_ff << " fF " << point.edge << " slew "
                << point.slew << " ns load " << point.load << " pF: " << point.failure << "\n";
      continue;
    }
    const auto &line = results[point.job].points.at(0);
    double rail = point.edge == "rise" ? vdd : 0;
    if (std::fabs(line.at("v_last") - rail) > 0.01 * vdd)
      throw std::runtime_error(jobs[point.job].name + ": the far end ends at " + sm::deck::format_number(line.at("v_last")) +
                               " V, not settled at its rail");
    auto key = std::make_tuple(point.candidate, point.edge, point.slew);
    if (reached[key]) continue;
    double far_slew = std::fabs(line.at("t_high") - line.at("t_low")) * 1e9;
    if (far_slew >= max_transition) reached[key] = true;
    double d_ngspice = (line.at("t_far") - line.at("t_in")) * 1e9;
    double error_ceff = (point.d_ceff - d_ngspice) / d_ngspice;
    auto &w = worst[point.candidate];
    w.ceff = std::max(w.ceff, std::fabs(error_ceff));
    ++w.count;
    std::string total = "", error_total = "", separation = "";
    if (point.d_total) {
      double e = (*point.d_total - d_ngspice) / d_ngspice, sep = (*point.d_total - point.d_ceff) / d_ngspice;
      w.total = std::max(w.total, std::fabs(e));
      w.separation = std::min(w.separation, sep);
      total = sm::deck::format_number(*point.d_total);
      error_total = sm::deck::format_number(e);
      separation = sm::deck::format_number(sep);
    }
    csv += corner + "," + sm::deck::format_number(kohm) + "," + sm::deck::format_number(far_ff) + "," + point.edge + "," +
           sm::deck::format_number(point.slew) + "," + sm::deck::format_number(point.load) + "," +
           sm::deck::format_number(point.total) + "," + sm::deck::format_number(point.ceff) + "," +
           sm::deck::format_number(point.elmore) + "," + sm::deck::format_number(far_slew) + "," +
           sm::deck::format_number(d_ngspice) + "," + sm::deck::format_number(point.d_ceff) + "," + total + "," +
           sm::deck::format_number(error_ceff) + "," + error_total + "," + separation + "," +
           sm::deck::format_number((line.at("t_near") - line.at("t_in")) * 1e9) + "," + sm::deck::format_number(point.d_driver) +
           "," + sm::deck::format_number((line.at("t_far") - line.at("t_near")) * 1e9) + "\n";
  }
  fs::create_directories(fs::path(out).parent_path());
  sm::deck::write_text(out, csv);
  std::cout << std::setprecision(4);
  for (const auto &[k, w] : worst)
    std::cout << "sweep: " << corner << " candidate " << candidates[k].first << " kOhm " << candidates[k].second
              << " fF: " << w.count << " points, worst Ceff error " << w.ceff * 100 << "%, worst total-C error "
              << w.total * 100 << "%, least separation " << (w.separation < 1e8 ? w.separation * 100 : NAN) << "%"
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

  std::string candidates = "tests/cases/ceff/sizing/candidates.toml", routes = "macro/routes.toml", liberty;
  sm::pool::Options options;
  auto *sweep_command = app.add_subcommand("sweep", "sm_buf_8 into candidates of the shielded route, against ngspice");
  sweep_command->add_option("--candidates", candidates);
  sweep_command->add_option("--routes", routes, "the route file whose technology files and net m serve");
  sweep_command->add_option("--liberty", liberty, "the corner's library of own cells")->required();
  sweep_command->add_option("--corner", corner)->required();
  sweep_command->add_option("--out", out)->required();
  sweep_command->add_option("--jobs", options.jobs);
  sweep_command->add_option("--cache", options.cache_dir);
  sweep_command->add_option("--run-root", options.run_root);

  CLI11_PARSE(app, argc, argv);
  try {
    if (*stages_command) return run(spef, verilog, liberty_paths, corner, out, slews);
    if (*sweep_command) {
      options.spiceinit = sm::deck::pdk_root() + "/sky130A/libs.tech/ngspice/spinit";
      return sweep(candidates, routes, liberty, corner, out, options);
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
