#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/liberty.hpp"
#include "table/table.hpp"

namespace sm::models {

struct ModelError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// t(C) = a1 C + a2 at one input slew
struct TwoPoint {
  double a1 = 0;  // ns/pF
  double a2 = 0;  // ns
};

// D(C, s) = k1 + k2 C + k3 s + k4 s C
struct FourPoint {
  double k1 = 0;  // ns
  double k2 = 0;  // ns/pF
  double k3 = 0;  // 1
  double k4 = 0;  // 1/pF
};

// the interval of a strictly increasing axis that holds x, the outer one at either end
std::size_t interval(const std::vector<double> &axis, double x);

// at least two points, finite and strictly increasing; else it throws naming where and the axis
void check_axis(const std::vector<double> &axis, const std::string &name, const std::string &where);

// closed form of (3.11) and (3.16); loads and slews must be strictly increasing, else it throws naming where
TwoPoint two_point(double c1, double t1, double c2, double t2, const std::string &where);
FourPoint four_point(double c1, double c2, double s1, double s2, double d1, double d2, double d3, double d4,
                     const std::string &where);

// the same points solved by Eigen (column-pivoting QR)
TwoPoint two_point_least_squares(double c1, double t1, double c2, double t2);
FourPoint four_point_least_squares(double c1, double c2, double s1, double s2, double d1, double d2, double d3,
                                   double d4);

double value(const TwoPoint &model, double load);
double value(const FourPoint &model, double slew, double load);

// largest difference of the closed form and the Eigen solution at the fitted points over the largest |value| there
// (the absolute difference when every value is zero)
constexpr double kCrossCheckBound = 1e-9;
double cross_check(const TwoPoint &closed, double c1, double t1, double c2, double t2);
double cross_check(const FourPoint &closed, double c1, double c2, double s1, double s2, double d1, double d2,
                   double d3, double d4);

// the closed form when its cross-check is within kCrossCheckBound; above it throws naming where and both solutions
TwoPoint checked(const TwoPoint &closed, double c1, double t1, double c2, double t2, const std::string &where);
FourPoint checked(const FourPoint &closed, double c1, double c2, double s1, double s2, double d1, double d2,
                  double d3, double d4, const std::string &where);

struct Fit {
  std::string model;  // two_point, two_point_pair, four_point, four_point_cell
  std::size_t slew_index = 0, load_index = 0;  // first indices of the region (two_point: load_index 0)
  double slew_low = 0, slew_high = 0, load_low = 0, load_high = 0;  // two-point: slew_low == slew_high
  TwoPoint two;
  FourPoint four;
};

// a whole-range fit at a grid point that it did not use, against the table's own value
struct GridError {
  std::string model;  // two_point or four_point
  double slew = 0, load = 0, predicted = 0, table = 0;
};

struct TableFits {
  std::vector<double> slews;  // the table's index_1
  std::vector<double> loads;  // the table's index_2
  std::vector<Fit> fits;
  std::vector<GridError> errors;
};

// every model of one table, each cross-checked; a table with fewer than two points on an axis, an index that is not
// strictly increasing, a value that is not finite or a wrong count of values throws naming where
TableFits fit_table(const table::Table &table, const std::string &where);

// one model of a table at any point inside it: two_point and two_point_pair are linear in slew between the fits of
// the two slew indices around the point (two_point_pair: of the load pair around the load), four_point_cell takes
// the cell around the point; a point outside the table or an unknown model throws
double predict(const TableFits &fits, const std::string &model, double slew, double load);

struct ArcTable {
  std::string cell, output, related_pin, timing_type, timing_sense, when;
  std::string figure;  // cell_rise, cell_fall, rise_transition, fall_transition
  std::string arc_class() const;  // "<timing_type> delay" for cell_*, "<timing_type> slew" for *_transition
  table::Table table;
  TableFits fits;
};

// every delay and slew table of every timing group of every cell, fitted, in file order; a time_unit other than
// 1ns, a capacitive_load_unit other than (1, pf), a timing group without related_pin, a garbled table or a library
// without any delay or slew table throws naming the library, cell, pin and related pin that apply
std::vector<ArcTable> fit_library(const liberty::Group &library);

// header cell,output,related_pin,timing_type,timing_sense,when,figure,model,slew_low,slew_high,load_low,load_high,
// a1_ns_per_pf,a2_ns,k1_ns,k2_ns_per_pf,k3,k4_per_pf and one row a fit, numbers with 9 significant digits
std::string coefficients_csv(const std::vector<ArcTable> &arcs);

struct ErrorRow {
  std::string arc_class, model;
  double predicted = 0, reference = 0;  // ns
};

// the whole-range errors (two_point and four_point) of every arc; the pair and cell fits pass through every point
std::vector<ErrorRow> error_rows(const std::vector<ArcTable> &arcs);

struct Summary {
  std::string arc_class, model;
  int count = 0;
  double median = 0, worst = 0;  // relative error |predicted - reference| / |reference|
  double worst_ns = 0;           // largest absolute error
};

// one summary for each arc class and model, in the order of first appearance; a zero reference throws
std::vector<Summary> summarise(const std::vector<ErrorRow> &rows);

}  // namespace sm::models
