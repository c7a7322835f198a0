#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/library.hpp"
#include "liberty/liberty.hpp"

namespace sm::views {

struct Model {
  std::string cell;
  std::string text;  // the whole file CELL.v
};

// the first line of a model, which names where its function is kept
std::string own_origin(const std::string &library_path);
std::string twin_origin();

// one specify path: its condition in Verilog, or ifnone beside conditional paths of the same pins,
// and its rise and fall delays in ns
struct PathDelay {
  std::string related_pin, output;
  std::string condition;
  bool otherwise = false;
  double rise = 0, fall = 0;
  // an enable pin's path to a three-state output: the six delays 01, 10, 0z, z1, 1z and z0, from the
  // enable arc (z1 and z0, which also serve 01 and 10) and the disable arc (0z and 1z)
  std::vector<double> three_state;
};

// A path for each written arc of the cell, with the cell_rise and cell_fall of its timing group at
// the first slew and the first load of the tables; the enable and disable arcs of a pin make one path. An arc of some of its pin's side states is
// conditional on them (its when, or for a twin the states of its sense), and an arc of all of them
// is ifnone beside conditional ones. A cell, timing group or table that the library lacks throws
// naming it.
std::vector<PathDelay> path_delays(const character::CellSpec &cell, const liberty::Group &library);

// one module with the cell's pins as ports, inputs first, and a specify block of the paths given; a
// garbled function, an output without a function or a function of a pin the cell lacks throws
// character::SpecError naming the cell
std::string verilog_model(const character::CellSpec &cell, const std::string &origin,
                          const std::vector<PathDelay> &paths = {});

// the cell's group in the first of the libraries that holds it, or nullptr
const liberty::Group *library_of(const std::vector<liberty::Group> &libraries, const std::string &cell);

// the own cells in the order of library.toml, with delays when libraries are given
std::vector<Model> own_models(const character::LibrarySpec &library, const std::string &library_path,
                              const std::vector<liberty::Group> &libraries = {});

// the twins in their order, from their descriptions in the kit's Liberty, with delays when libraries
// are given
std::vector<Model> twin_models(const nlohmann::json &descriptions, const std::vector<std::string> &twins,
                               const std::vector<liberty::Group> &libraries = {});

// every own cell and every twin, each with the delays of the written library that holds it
std::vector<Model> verilog_models(const std::string &library_path, const std::string &kit_liberty_path,
                                  const std::vector<std::string> &liberty_paths);

}  // namespace sm::views
