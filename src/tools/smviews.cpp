#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>

#include <CLI/CLI.hpp>

#include "deck/deck.hpp"
#include "liberty/liberty.hpp"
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

  CLI11_PARSE(app, argc, argv);

  try {
    if (*verilog_command) return verilog(library, kit, corner, liberty_paths, out_dir);
  } catch (const std::exception &error) {
    std::cerr << "smviews: " << error.what() << "\n";
    return 1;
  }
  return 1;
}
