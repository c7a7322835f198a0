#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "liberty/liberty.hpp"
#include "pool/pool.hpp"
#include "table/table.hpp"

namespace sm::check {

struct TristateError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// what the check reads of cells/library.toml: the pull and, per cell and twin, its netlist and
// the bounds that set how long a run lasts
struct CellSource {
  std::string netlist;  // absolute path
  double settle_ns = 0;
  double settle_kohm = 0;
};

struct CheckLibrary {
  double pull_kohm = 0;
  std::map<std::string, CellSource> cells;  // own cells and their twins by name
};

// a missing or non-positive pull_kohm, or a cell without netlist or bounds, throws
CheckLibrary read_check_library(const std::string &path);

// one corner's run settings
struct CornerSetup {
  std::string corner;
  liberty::Conventions conventions;
  std::string models;  // model lines of the corner's section
  double vdd = 0;
  double temperature = 0;
};

// tt, ss, ff, sf or fs from the corner's name; any other throws
std::string process_section(const std::string &corner);

CornerSetup corner_setup(const liberty::Conventions &conventions, const std::string &pdk_root);

// a three-state output and what a deck needs of its cell
struct CheckCell {
  std::string name;  // the subckt's name as well
  std::string netlist;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;  // every output pin, the checked one among them
  std::string output;
  std::string function;     // Liberty function of the output
  std::string three_state;  // Liberty expression, true where the output is off
  double own_capacitance = 0;  // pF, as the Liberty states it for the output
  double settle_ns = 0;
  double settle_kohm = 0;
};

enum class TimingType { Combinational, Enable, Disable };
std::string timing_name(TimingType type);  // combinational, three_state_enable, three_state_disable

struct ArcSpec {
  TimingType type = TimingType::Combinational;
  std::string related_pin;
  std::string when;  // "" for none
  // "TE_B->Z three_state_disable", with " when W" where there is one
  std::string label(const std::string &output) const;
};

// the tables each timing type is judged by
std::vector<std::string> checked_tables(TimingType type);

// one simulated edge
struct EdgeSpec {
  TimingType type = TimingType::Combinational;
  std::string related_pin;
  std::map<std::string, bool> side;  // every other input
  bool input_rises = true;
  bool output_rises = true;  // disable: toward the pull rail
  double slew = 0;           // ns
  double total_load = 0;     // pF, the index value
  double external_load = 0;  // pF, what the deck places on the output
  std::string state() const; // "A=0" style, "" for no side inputs
};

// the edges of every side state that one table of an arc names at one point; throws when no
// state fits, naming the arc and table
std::vector<EdgeSpec> table_edges(const CheckCell &cell, const ArcSpec &arc, const std::string &table_name,
                                  double slew, double total_load, double external_load);

// full-swing time of the input ramp, ns
double input_ramp(const liberty::Conventions &conventions, bool input_rises, double slew);

// one deck of edges of one related pin, each run from its own DC point; edge_deck holds one
std::string edges_deck(const std::string &deck_template, const CheckCell &cell, const CornerSetup &corner,
                       const std::vector<EdgeSpec> &edges, double pull_kohm, const std::string &title);
std::string edge_deck(const std::string &deck_template, const CheckCell &cell, const CornerSetup &corner,
                      const EdgeSpec &edge, double pull_kohm, const std::string &title);

// ns and V, from one run
struct EdgeResult {
  double delay = 0;
  double transition = 0;  // between the slew thresholds, over the derate
  double start = 0;       // output at the DC point
  double final = 0;       // output at the stop
  double steps = 0;
  double cpu_seconds = 0;
  bool cached = false;
};

pool::Job edges_job(const std::string &name, const std::string &deck_template, const CheckCell &cell,
                    const CornerSetup &corner, const std::vector<EdgeSpec> &edges, double pull_kohm);
pool::Job edge_job(const std::string &name, const std::string &deck_template, const CheckCell &cell,
                   const CornerSetup &corner, const EdgeSpec &edge, double pull_kohm);
// the values of one edge of a deck; a deck's ngspice CPU goes to its first edge
EdgeResult edge_result(const pool::Result &result, std::size_t point = 0);

// the output must start within 1% of the supply of its first rail and end within 1% of its last
// (the pull rail for a disable edge); "" or what is wrong
std::string settle_problem(const EdgeSpec &edge, const EdgeResult &result, double vdd);

// Unseen points of a table: the centres of the grid cells in the first, middle and last interval
// of each axis (the middle interval of n is number (n-1)/2 from 0), then three points off both axes:
// 1/3 along the middle slew interval and 2/3 along the first load interval, 2/3 along the first slew
// interval and 1/3 along the middle load interval, and 2/3 along the last slew interval and 1/3
// along the last load interval. Repeats are dropped; an axis of fewer than two values throws.
std::vector<table::Point> check_points(const table::Table &table);

// the larger of 5% of the simulated value and 2 ps, in ns
double check_bound(double simulated);

struct CheckRow {
  std::string cell, corner, arc, table;
  double slew = 0, index = 0, external_load = 0;
  double table_value = 0, simulated = 0;
  double error = 0, bound = 0;
  double ratio() const { return error / bound; }
  bool past() const { return error > bound; }
};

// error and bound from the two values
CheckRow make_row(const std::string &cell, const std::string &corner, const std::string &arc,
                  const std::string &table, double slew, double index, double external_load, double table_value,
                  double simulated);

std::string csv_header();
std::string csv_line(const CheckRow &row);

struct Verdict {
  CheckRow worst;  // largest error over bound, the first on a tie
  int rows = 0;
  int misses = 0;
};

// per cell, corner and arc
std::map<std::tuple<std::string, std::string, std::string>, Verdict> judge(const std::vector<CheckRow> &rows);

// a table of a three-state output's arc as the Liberty states it, in ns and pF
struct CheckTable {
  std::string name;
  table::Table values;
};

struct CheckArc {
  ArcSpec arc;
  std::vector<CheckTable> tables;
};

struct CheckOutput {
  CheckCell cell;
  std::vector<CheckArc> arcs;
};

// every three-state output of a parsed library, with its arcs and their tables; what cannot be read
// (a missing or garbled table, a missing disable group or table, a garbled attribute, a library of
// another corner) goes to failures naming the cell, arc and table, and that output or arc is left out
struct LibraryReading {
  std::vector<CheckOutput> outputs;
  std::vector<std::string> failures;
};

// cells in omitted_disable have their disable arcs left out at this corner by the pending list: a missing
// disable group is then no failure, and a written one is
LibraryReading read_outputs(const liberty::Group &library, const std::string &corner, const CheckLibrary &sources,
                            const std::set<std::string> &omitted_disable = {});

struct CheckOutcome {
  std::vector<CheckRow> rows;
  std::vector<std::string> failures;
  int decks = 0, cached_decks = 0;
  double ngspice_cpu_seconds = 0;
};

// simulates every checked table of one output at its points; a failed run, an unsettled output or
// a non-positive external load goes to failures naming the cell, corner, arc, table and point
CheckOutcome check_output(const CheckOutput &output, const CornerSetup &corner, const std::string &deck_template,
                          double pull_kohm, const pool::Options &options);

}  // namespace sm::check
