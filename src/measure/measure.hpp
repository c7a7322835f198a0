#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace sm::measure {

struct MeasureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// one line a point, printed by the deck as: SM point=N key=value key=value ...
using PointValues = std::map<std::string, double>;

struct Expectation {
  int points = 0;                          // lines point=0 .. points-1, each exactly once
  std::vector<std::string> keys;           // every key each point must print, finite
  std::vector<std::string> positive_keys;  // slews and capacitances: must also be above zero
  std::map<std::string, std::pair<double, double>> ranges;  // key -> [least, greatest], both inclusive
};

// the SM lines of a log, in point order; throws MeasureError naming the point and key
std::vector<PointValues> read_points(const std::string &log, const Expectation &expect);

// the SM lines alone, as kept in the cache
std::string point_lines(const std::string &log);

// a convergence message (timestep too small, singular matrix, no convergence, ...), or ""
std::string convergence_failure(const std::string &log);

}  // namespace sm::measure
