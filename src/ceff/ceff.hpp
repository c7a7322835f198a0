#pragma once

#include <functional>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "table/table.hpp"

namespace sm::ceff {

struct CeffError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// capacitances in pF, resistances in kOhm, so that R C is in ns; the caller adds each sink pin's capacitance to
// its node; the resistors must form a tree over every node, reached from the root, else the net throws naming
// the node
struct RcTree {
  std::string net, root;
  std::map<std::string, double> capacitance;                            // node -> pF
  std::vector<std::tuple<std::string, std::string, double>> resistors;  // node, node, kOhm
};

// driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3
struct Moments {
  double y1 = 0, y2 = 0, y3 = 0;
};
Moments moments(const RcTree &tree);

// c1 at the driver, r, then c2; pure_capacitance marks a net without resistance (y2 = 0), held in c1 alone
struct PiModel {
  double c1 = 0, r = 0, c2 = 0;
  bool pure_capacitance = false;
};
// moments of the wrong sign, or a c1 below zero, throw
PiModel pi_model(const Moments &moments);

double total_capacitance(const RcTree &tree);

// node -> ns, zero at the root
std::map<std::string, double> elmore(const RcTree &tree);

// C1 + C2 (1 - (tau / t50)(1 - exp(-t50 / tau))) with tau = R C2; t50 in ns from the ramp's start
double ceff_of(const PiModel &pi, double t50);

// slew is the callback's value at the load that gave ceff, t50 the crossing taken from it, steps the number of
// Ceff values computed
struct CeffResult {
  double ceff = 0, slew = 0, t50 = 0;
  int steps = 0;
};

// the stop rule between two successive estimates
bool settled(double previous, double next, double tolerance);

// the root of ceff_of(pi, t50(slew_at(C))) = C between C1 and the total, by secant steps that keep a bracket;
// limit is the largest load the callback takes, and a root above it throws
CeffResult iterate_ceff(const PiModel &pi, const std::function<double(double)> &slew_at, double lower, double upper,
                        const std::string &net, int max_steps = 30, double tolerance = 1e-3,
                        double limit = std::numeric_limits<double>::infinity());

// bilinear inside the table; below the first load the two-point fits of the first two loads at the two slew indices
// around the slew, linear in slew; a load above the last index or a slew outside index_1 throws naming where
double table_value(const table::Table &table, double slew, double load, const std::string &where);

// sqrt(table_slew^2 + (ln((1 - lower) / (1 - upper)) elmore)^2)
double sink_slew(double table_slew, double elmore_ns, double lower, double upper);

// The driver as a current source. v is the output's share of its swing; the current, in pF per ns, is
// imax s(v) g(t), where s is 1 up to the knee and 2y - y^2 with y = (1 - v)/(1 - knee) above it (saturation, then
// the triode region), and g rises from 0 at start to 1 at start + rise. Times are ns from the input's 50% crossing.
struct DriverModel {
  double imax = 0, knee = 0, start = 0, rise = 0;
};

double driver_shape(double knee, double v);
// the integral of dv / s(v) from 0 to v
double shape_integral(double knee, double v);

// knee and imax from the slopes of delay and slew over the last two loads of the first slew row; start and rise
// so that the model into the lumped load gives the tables' delay and slew there
DriverModel fit_driver(const table::Table &delay, const table::Table &slew, double input_slew, double load,
                       double lower, double upper, const std::string &where);

struct Crossings {
  double lower = 0, half = 0, upper = 0;
};
// the model into a lumped load, with the step the fit uses
Crossings drive_lumped(const DriverModel &model, double load, double lower, double upper, double step,
                       const std::string &where);
// the model into the whole tree at the root, solved in the tree's modes; the crossings of each node asked for
std::map<std::string, Crossings> drive_tree(const RcTree &tree, const DriverModel &model,
                                            const std::vector<std::string> &nodes, double lower, double upper,
                                            double step);

// a sink's delay is the table delay at Ceff plus the wire term, the sink's 50% crossing less the model's 50%
// crossing into the lumped Ceff; its slew is its own 20% to 80% time in the same run
struct StageSink {
  std::string node;
  double delay = 0, slew = 0, wire = 0, elmore = 0;
};
struct Stage {
  double total = 0, ceff = 0;
  PiModel pi;
  int steps = 0;
  double driver_delay = 0, driver_slew = 0;
  DriverModel driver;
  std::vector<StageSink> sinks;
};
// delay and slew are one edge's tables of the driver, input_slew its input slew in ns
Stage stage(const RcTree &tree, const std::vector<std::string> &sinks, const table::Table &delay,
            const table::Table &slew, double input_slew, double lower, double upper);

}  // namespace sm::ceff
