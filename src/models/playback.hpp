#pragma once

#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "table/table.hpp"

namespace sm::models {

// A playback point of an arc and the rule that chose it. The first is the centre of the grid cell
// with the largest refinement residual of the arc's pin; the other three lie off both axes, in the
// cells a third and two thirds of the way along each index and in the last cell, at fixed fractions
// of the cell, so that no fit of the table used them.
struct PlaybackPoint {
  std::string kind;  // residual, third, two_thirds, last
  table::Point at;
};
std::vector<PlaybackPoint> playback_points(const table::Grid &grid, const table::Point &residual);

// the worst residual's centre of each arc family, keyed by cell, corner, output, related pin and
// timing type, from the refinement rows of fragments or of report/refinement.csv, whose note ends in
// the timing type of a three-state family; a later file replaces an earlier one's rows; a missing
// file, another header or a row without its point throws naming file and line
using ResidualKey = std::tuple<std::string, std::string, std::string, std::string, std::string>;
std::map<ResidualKey, table::Point> read_residuals(const std::vector<std::string> &paths);

// one played-back point of one written arc: the largest of each figure over the arc's side states
struct PlaybackRow {
  std::string cell, corner, output, related_pin, timing_type, timing_sense, when, kind;
  double slew = 0, load = 0;
  table::Values values{};  // cell_rise, cell_fall, rise_transition, fall_transition, ns
};
std::string playback_header();
std::string playback_line(const PlaybackRow &row);
// a missing file, another header, a short row or a value that is not finite throws naming file and line
std::vector<PlaybackRow> read_playback(const std::string &path);

}  // namespace sm::models
