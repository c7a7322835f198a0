#pragma once

#include <array>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace sm::table {

struct TableError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// index_1 is input slew (ns), index_2 is load (pF); values are row-major, index_1 outer
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;

  double at(std::size_t i, std::size_t j) const { return values.at(i * index_2.size() + j); }
  double &at(std::size_t i, std::size_t j) { return values.at(i * index_2.size() + j); }
};

// bilinear inside the grid, linear extrapolation from the outer interval outside it
double interpolate(const Table &table, double slew, double load);

struct Grid {
  std::vector<double> slews;
  std::vector<double> loads;
};

using Point = std::pair<double, double>;  // (slew ns, load pF)

// the four figures of one arc at one point, in ns
enum Figure { CellRise = 0, CellFall = 1, RiseTransition = 2, FallTransition = 3 };
constexpr std::array<const char *, 4> kFigureNames = {"cell_rise", "cell_fall", "rise_transition",
                                                       "fall_transition"};
using Values = std::array<double, 4>;

// runs a batch of points and returns their values; throws on any failed run
using Evaluator = std::function<std::map<Point, Values>(const std::vector<Point> &)>;

struct RefineOptions {
  double relative_bound = 0.025;  // half of the 5% arc bound
  double absolute_bound = 0.001;  // ns, half of the 2 ps arc bound
  int max_passes = 6;
  std::array<bool, 4> figures = {true, true, true, true};  // the figures that are written and judged
};

struct Residual {
  double error = 0.0;      // ns, |centre - bilinear| at the centre whose error over bound is worst
  double relative = 0.0;   // that error over |centre|
  double bound = 0.0;      // ns, the bound at that centre
  std::string figure;      // which of the four tables
  Point at{0.0, 0.0};
  double simulated = 0.0;  // ns, ngspice value at that centre
  double bilinear = 0.0;   // ns, interpolated value at that centre
};

struct RefineResult {
  Grid grid;
  std::array<Table, 4> tables;
  Residual residual;
  int passes = 0;
  int points_simulated = 0;
  bool converged = false;  // false: points were still wanted after the last pass
};

// bound for one centre: the larger of relative_bound*|value| and absolute_bound
double centre_bound(const RefineOptions &options, double value);

RefineResult refine(const Grid &start, const Evaluator &evaluate, const RefineOptions &options = {});

// the value of an arc of several side states at one point: each of the four figures is the largest
// over the states, on its own
Values largest(const std::vector<Values> &states);

}  // namespace sm::table
