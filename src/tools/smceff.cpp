#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "ceff/ceff.hpp"
#include "deck/deck.hpp"
#include "liberty/liberty.hpp"
#include "parasitics/parasitics.hpp"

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

// the stage of every routed net, for each timing group of its driver, each edge and each input slew of the grid
int run(const std::string &spef_path, const std::string &verilog_path, const std::vector<std::string> &liberty_paths,
        const std::string &corner, const std::string &out) {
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
        for (double input_slew : delay.index_1) {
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

}  // namespace

int main(int argc, char **argv) {
  CLI::App app{"smceff: effective capacitance and stage delays of the routed nets"};
  std::string spef, verilog = "macro/sampledmacro.v", corner, out;
  std::vector<std::string> liberty_paths;
  app.add_option("--spef", spef)->required();
  app.add_option("--verilog", verilog);
  app.add_option("--liberty", liberty_paths, "a written library of the corner")->required();
  app.add_option("--corner", corner)->required();
  app.add_option("--out", out)->required();
  CLI11_PARSE(app, argc, argv);
  try {
    return run(spef, verilog, liberty_paths, corner, out);
  } catch (const std::exception &error) {
    std::cerr << "smceff: " << error.what() << "\n";
    return 1;
  }
}
