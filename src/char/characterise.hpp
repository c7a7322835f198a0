#pragma once

#include <string>
#include <vector>

#include "char/library.hpp"
#include "char/stimulus.hpp"
#include "liberty/liberty.hpp"
#include "pool/pool.hpp"
#include "table/table.hpp"

namespace sm::character {

struct CornerSetup {
  std::string corner;   // tt_025C_1v80
  std::string section;  // tt, the section of sky130.lib.spice
  double vdd = 0;
  double temperature = 0;
  std::string models;   // .param and .include lines of the section
  liberty::Conventions conventions;
  std::string arc_template;
  std::string pincap_template;
};

// the section of sky130.lib.spice for a corner named like tt_025C_1v80
std::string process_section(const std::string &corner);

struct Counts {
  int decks = 0;
  int points = 0;
  int cached_decks = 0;
  double ngspice_cpu_seconds = 0;
};

struct Outcome {
  bool written = false;         // false: a table missed after refinement, the cell is left out
  std::string omitted_reason;
  liberty::CellModel model;
  std::vector<std::string> csv_rows;
  Counts counts;
};

// the load at which the larger output slew at the largest input slew reaches the limit,
// interpolated along that row; the last load when the row stays below it, the first when
// the first point is already above it
double max_capacitance(const table::Table &rise_transition, const table::Table &fall_transition, double limit);

// index of the greatest value, the first on a tie; throws on an empty list
std::size_t first_greatest(const std::vector<double> &values);

Outcome characterise(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive,
                     const pool::Options &options);

std::string csv_header();

// whether the run behind a fragment's CSV wrote its cell, read from the CELL.stats.json beside it;
// a missing or garbled file, or one of another cell, throws
bool fragment_written(const std::string &csv_path);

}  // namespace sm::character
