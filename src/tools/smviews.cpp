#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>

#include <CLI/CLI.hpp>

#include "deck/deck.hpp"
#include "liberty/liberty.hpp"
#include "parasitics/parasitics.hpp"
#include "views/verilog.hpp"

namespace fs = std::filesystem;

namespace {

int verilog(const std::string &library, const std::string &kit, const std::string &corner,
            const std::vector<std::string> &liberty_paths, const std::string &out_dir) {
  auto kit_path = sm::liberty::kit_liberty_path(kit, corner, sm::deck::pdk_root());
  auto models = sm::views::verilog_models(library, kit_path, liberty_paths);
  for (const auto &model : models) sm::deck::write_text((fs::path(out_dir) / (model.cell + ".v")).string(), model.text);
  std::cout << "smviews: " << models.size() << " Verilog models in " << out_dir << "\n";
  return 0;
}

// the routed nets of the block at one corner as SPEF, read back and checked against the routes and the netlist
int spef(const std::string &routes_path, const std::string &verilog_path, const std::string &corner, const std::string &out) {
  auto routes = sm::parasitics::read_routes(routes_path);
  auto design = sm::parasitics::read_structural_verilog(verilog_path);
  auto nets = sm::parasitics::build_nets(routes, corner);
  sm::deck::write_text(out, sm::parasitics::write_spef(nets, design.ports, corner, design.name));
  auto back = sm::parasitics::read_spef(out);
  sm::parasitics::check_pins(back, design);
  auto failures = sm::parasitics::compare_totals(nets, back, 0.01);
  for (const auto &failure : failures) std::cerr << "smviews: " << failure << "\n";
  std::string totals = "net,total_ff,total_ohm\n";
  for (const auto &net : nets)
    totals += net.name + "," + sm::deck::format_number(net.total_pf * 1e3) + "," + sm::deck::format_number(net.total_kohm * 1e3) + "\n";
  sm::deck::write_text(fs::path(out).replace_extension(".totals.csv").string(), totals);
  std::cout << "smviews: " << out << ": " << nets.size() << " routed nets";
  for (const auto &net : nets)
    std::cout << ", " << net.name << " " << net.total_pf * 1e3 << " fF " << net.total_kohm * 1e3 << " ohm";
  std::cout << "\n";
  return failures.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char **argv) {
  CLI::App app{"smviews: write the views of the cells that other tools read"};
  app.require_subcommand(1);

  std::string library = "cells/library.toml", kit = "sky130hd", corner = "tt_025C_1v80", out_dir = "verilog";
  auto *verilog_command = app.add_subcommand("verilog", "one Verilog model a cell, from its function");
  verilog_command->add_option("--library", library);
  verilog_command->add_option("--kit", kit);
  verilog_command->add_option("--corner", corner, "the kit Liberty that the twins' functions are read from");
  verilog_command->add_option("--out-dir", out_dir);
  std::vector<std::string> liberty_paths;
  verilog_command->add_option("--liberty", liberty_paths,
                              "written libraries whose tables give the specify delays; every cell must be in one");

  std::string routes = "macro/routes.toml", design = "macro/sampledmacro.v", out;
  auto *spef_command = app.add_subcommand("spef", "the routed nets of the block as SPEF at one corner");
  spef_command->add_option("--routes", routes);
  spef_command->add_option("--verilog", design);
  spef_command->add_option("--corner", corner)->required();
  spef_command->add_option("--out", out)->required();

  CLI11_PARSE(app, argc, argv);

  try {
    if (*verilog_command) return verilog(library, kit, corner, liberty_paths, out_dir);
    if (*spef_command) return spef(routes, design, corner, out);
  } catch (const std::exception &error) {
    std::cerr << "smviews: " << error.what() << "\n";
    return 1;
  }
  return 1;
}
