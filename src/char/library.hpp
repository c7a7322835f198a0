#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "arcs/arcs.hpp"

namespace sm::character {

struct SpecError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct CellSpec {
  std::string name;
  std::string library;                       // sm_cells or the twins' library
  std::string netlist;                       // expanded path
  double area = 0;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;          // in the order of the cell's pins
  std::map<std::string, std::string> functions;  // output -> Liberty function
  std::map<std::string, std::string> three_states;  // output -> three_state expression, for three-state outputs
  std::map<std::string, double> kit_capacitance;   // twins: output -> the capacitance the kit's Liberty states, pF
  std::map<std::string, std::vector<std::string>> conditions;  // own cells: related pin -> when expressions
  std::vector<arcs::KitTiming> kit_timings;  // twins: the kit's timing groups, in its order
  std::string twin;                          // own cells: the kit cell whose grid they use
  bool is_twin = false;
  double settle_ns = 0;                      // upper bound on the time to settle at no load
  double settle_kohm = 0;                    // upper bound on output resistance, for stop times
  double edge_kohm = 0;                      // lower bound, for the largest time step
  double edge_gain = 0;                      // upper bound on the gain from input ramp to output edge
  double pull_kohm = 0;                      // three-state cells: the pull of every three-state deck
  std::set<std::string> omitted_timing;      // timing types left out of the written cell at the corner run
};

struct LibrarySpec {
  std::string own_library;
  std::string twin_library;
  std::string twin_netlist;
  std::vector<CellSpec> own;
  std::vector<std::string> twins;            // kit cell names, from the cells' twin keys in their order
  std::map<std::string, std::vector<std::string>> sample;  // corner -> own cells that make check characterises
};

// every arc of one output by its function and three_state, before the kit's groups or when
// conditions pick the written ones
std::vector<arcs::Arc> output_arcs(const CellSpec &cell, const std::string &output);

// the arcs of one output that the library writes: a twin's follow the kit's timing groups; an own
// cell's are those of its function, with conditional arcs ahead of the default arc of a pin that
// has when conditions
std::vector<arcs::Arc> cell_arcs(const CellSpec &cell, const std::string &output);

// cells/library.toml; a garbled function or when, or a missing key, throws naming the cell, and a
// sample that names a cell twice or a cell that is not an own cell throws naming it
LibrarySpec read_library(const std::string &path);

// twins' pins, functions and areas, read from the kit's Liberty at conventions time
nlohmann::json twin_descriptions(const std::string &kit_liberty_path, const std::vector<std::string> &twins);

// a twin's name, pins, functions, area and kit timing groups from its description, without deck
// bounds; a description without timing groups or with one that is not combinational throws
CellSpec twin_cell(const nlohmann::json &description, const std::string &name);

// the spec of one cell, own or twin
CellSpec find_cell(const LibrarySpec &library, const nlohmann::json &twin_json, const std::string &name);

}  // namespace sm::character
