#pragma once

#include <functional>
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
CeffResult iterate_ceff(const PiModel &pi, const std::function<double(double)> &slew_at, double lower, double upper,
                        const std::string &net, int max_steps = 30, double tolerance = 1e-3);

// bilinear inside the table; below the first load the two-point fits of the first two loads at the two slew indices
// around the slew, linear in slew; a load above the last index or a slew outside index_1 throws naming where
double table_value(const table::Table &table, double slew, double load, const std::string &where);

// sqrt(table_slew^2 + (ln((1 - lower) / (1 - upper)) elmore)^2)
double sink_slew(double table_slew, double elmore_ns, double lower, double upper);

// a sink's delay is the driver's delay at Ceff plus its Elmore delay
struct StageSink {
  std::string node;
  double delay = 0, slew = 0, elmore = 0;
};
struct Stage {
  double total = 0, ceff = 0;
  PiModel pi;
  int steps = 0;
  double driver_delay = 0, driver_slew = 0;
  std::vector<StageSink> sinks;
};
// delay and slew are one edge's tables of the driver, input_slew its input slew in ns
Stage stage(const RcTree &tree, const std::vector<std::string> &sinks, const table::Table &delay,
            const table::Table &slew, double input_slew, double lower, double upper);

}  // namespace sm::ceff
