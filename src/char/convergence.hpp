#pragma once

#include <functional>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "table/table.hpp"

namespace sm::character {

struct ConvergenceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The four corners of a final grid, then two interior grid points: the one whose input ramp is
// nearest its rise_transition and the one nearest its fall_transition, by |ln(ramp / transition)|,
// where the ramp is the slew over span, the share of the swing between the slew thresholds. There
// the step cap passes from the ramp to the output edge. A tie keeps the first point in slew and
// load order, and the fall pick passes over the rise pick.
std::vector<table::Point> convergence_points(const table::Grid &grid,
                                             const std::function<table::Values(const table::Point &)> &values,
                                             double span);

// one value of one point in the table's run and in the reference run, ns
struct ConvergenceRow {
  std::string cell, corner, output, related_pin, state;
  double slew = 0, load = 0;
  std::string figure;
  double value = 0;
  double reference = 0;
};

// the larger of 0.5% of the reference and 0.2 ps, in ns
double convergence_bound(double reference);

// the specification's bound on a written value, the larger of 5% of the reference and 2 ps, in ns
double specification_bound(double reference);

// A value past the specification's bound against its reference leaves its cell out at that corner.
// count is the number of such rows and worst the one furthest past its bound, the first on a tie;
// a value or reference that is not finite throws naming the row.
struct SpecificationVerdict {
  int count = 0;
  ConvergenceRow worst;
  double worst_ratio = 0;
};
SpecificationVerdict judge_specification(const std::vector<ConvergenceRow> &rows);

// the reason a cell is left out, naming the worst row, its error and the bound
std::string specification_reason(const SpecificationVerdict &verdict);

std::string convergence_header();
std::string convergence_line(const ConvergenceRow &row);

// every row of one file; a missing file, another header, a short line or a value that is not
// a finite number throws naming the file and line
std::vector<ConvergenceRow> read_convergence(const std::string &path);

// report/convergence.csv of a release: every row of every cell and corner, each ending in 1 when the
// cell was written at that corner and 0 when it was left out; a garbled flag, or a cell and corner
// with both, throws naming the line
std::string committed_convergence_header();
std::string committed_convergence_line(const ConvergenceRow &row, bool written);
struct CommittedConvergence {
  std::vector<ConvergenceRow> rows;
  std::map<std::pair<std::string, std::string>, bool> written;
};
CommittedConvergence read_committed_convergence(const std::string &path);

// the rows that the check judges: every fresh row, and the committed rows of each cell and corner
// that no fresh row holds; a fresh row without a written flag throws
struct JudgedConvergence {
  std::vector<ConvergenceRow> rows;
  std::map<std::pair<std::string, std::string>, bool> written;
  std::set<std::pair<std::string, std::string>> fresh, committed;  // cells and corners run and read
  int fresh_rows = 0, committed_rows = 0;
};
JudgedConvergence combine_convergence(const std::vector<ConvergenceRow> &fresh,
                                      const std::map<std::pair<std::string, std::string>, bool> &fresh_written,
                                      const CommittedConvergence &committed);

struct ConvergenceVerdict {
  ConvergenceRow worst;     // the row whose error over its bound is largest, the first on a tie
  double worst_ratio = 0;
  int rows = 0;
  int misses = 0;           // rows whose error exceeds the bound
  int past_specification = 0;  // rows whose error exceeds the specification's bound as well
  bool written = true;      // whether the cell was written at that corner
};

// per cell and corner
std::map<std::pair<std::string, std::string>, ConvergenceVerdict> judge_convergence(
    const std::vector<ConvergenceRow> &rows);

// rows miss:convergence:CELL/CORNER of a pending list, with their reasons; a missing file or a
// row without a reason throws
std::map<std::pair<std::string, std::string>, std::string> listed_convergence_misses(const std::string &pending_path);

// rows PREFIX CELL/CORNER of a pending list, with their reasons; a missing file or a row without a
// reason or without CELL/CORNER throws
std::map<std::pair<std::string, std::string>, std::string> listed_rows(const std::string &pending_path,
                                                                       const std::string &prefix);

// whether a pending list leaves a cell out at a corner by a row NAME:liberty:CELL/CORNER/present with a
// reason; an empty path is no list, and a missing file throws
bool listed_left_out(const std::string &pending_path, const std::string &cell, const std::string &corner);

// what fails the check: a cell and corner with a value past the bound and within the
// specification's that no row lists; a row whose cell and corner has no such value, or was not
// judged; and a written cell and corner with a value past the specification's bound
std::vector<std::string> convergence_failures(
    const std::map<std::pair<std::string, std::string>, ConvergenceVerdict> &verdicts,
    const std::map<std::pair<std::string, std::string>, std::string> &listed);

}  // namespace sm::character
