#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "liberty/liberty.hpp"
#include "table/table.hpp"

namespace sm::character {

// The relative error of every entry of a cell's three_state_disable cell_rise and cell_fall tables
// that lies inside the kit's table of the same pins and edge (allowing 1% at the ends of each
// index), against the kit's bilinear value there. A cell without such a table on either side, or
// with no entry inside the kit's range, throws naming it.
std::vector<double> disable_errors(const liberty::Group &cell, const liberty::Group &kit_cell);

// the relative error of every entry of a table that lies inside the kit's table, against the kit's
// bilinear value there
std::vector<double> table_errors(const table::Table &own, const table::Table &kit);

// the middle value, the mean of the two middle ones for an even count; throws on an empty list
double median(std::vector<double> values);

// one pull resistance and the median disable error of the twin against the kit at each corner
struct PullCandidate {
  double kohm = 0;
  std::map<std::string, double> medians;  // corner -> median, as a fraction
};

// The candidate whose largest median over the corners is least, among those whose median is within
// the bound at every corner; a tie keeps the smaller resistance. A candidate that lacks a corner
// throws; when every candidate is refused, the error names each with its largest median.
PullCandidate choose_pull(const std::vector<PullCandidate> &candidates, const std::vector<std::string> &corners,
                          double bound);

// the candidate whose largest median over the corners is least, refused or not; a tie keeps the smaller
// resistance, and a candidate that lacks a corner throws
PullCandidate least_worst_pull(const std::vector<PullCandidate> &candidates, const std::vector<std::string> &corners);

// a twin's disable arc against the kit's at one corner, as its fragment's kit_median row states it
struct KitMedian {
  std::string cell, corner, output, related_pin;
  double median = 0;  // a fraction
};

// the kit_median rows of a fragment's CSV; a missing file, another header or a garbled row throws
std::vector<KitMedian> read_kit_medians(const std::string &csv_path);

// the medians that the gate judges: every fresh one, and the committed ones of each cell and corner
// whose fragment was not given
struct JudgedMedians {
  std::vector<KitMedian> medians;
  std::set<std::pair<std::string, std::string>> fresh, committed;  // cells and corners run and read
};
JudgedMedians combine_kit_medians(const std::vector<KitMedian> &fresh,
                                  const std::set<std::pair<std::string, std::string>> &fresh_fragments,
                                  const std::vector<KitMedian> &committed);

// What fails the gate: a median above the bound at a cell and corner that no row lists, a listed cell
// and corner whose medians are all within the bound, and a listed cell and corner without a median.
std::vector<std::string> pull_failures(const std::vector<KitMedian> &medians,
                                       const std::map<std::pair<std::string, std::string>, std::string> &listed,
                                       double bound);

}  // namespace sm::character
