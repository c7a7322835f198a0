#pragma once

#include <string>

#include "liberty/liberty.hpp"

namespace sm::character {

// percentages of the supply, as the library states them
struct Thresholds {
  double input_rise = 0, input_fall = 0;
  double output_rise = 0, output_fall = 0;
  double lower_rise = 0, upper_rise = 0;
  double lower_fall = 0, upper_fall = 0;
  double derate = 0;
};

Thresholds thresholds(const liberty::Conventions &conventions);

// full-swing time of a straight ramp whose lower-to-upper time over the derate is the slew
double ramp_rise(const Thresholds &thresholds, double slew);
double ramp_fall(const Thresholds &thresholds, double slew);

// the input starts low, rises once to reach the start state, then falls (edge A) and rises
// again (edge B); each segment lasts until the output has settled; times in seconds
struct EdgePlan {
  double prepare = 0;   // start of the first rise
  double edge_a = 0;    // start of the measured fall
  double edge_b = 0;    // start of the measured rise
  double stop = 0;      // end of the last segment; the transient runs two steps past it
  double ramp_rise = 0, ramp_fall = 0;
  double max_step = 0;  // a twentieth of the fastest edge, input or output
  std::string pwl(double vdd) const;
};

// bounds on a cell's output resistance: the upper one sets how long each segment lasts,
// the lower one how fast the output edge can be, and so the largest time step
struct DriveBounds {
  double settle_kohm = 0;
  double edge_kohm = 0;
  double edge_gain = 0;  // the output edge is at least the input ramp over this gain
};

// slew in ns, load in pF
EdgePlan plan_edges(const Thresholds &thresholds, double slew, double load, const DriveBounds &drive);

struct ArcPoint {
  int index = 0;
  double slew = 0;  // ns
  double load = 0;  // pF, external
};

// the .control lines of one point of an arc deck; keys printed are cell_rise, cell_fall,
// rise_transition and fall_transition (seconds, the slew not yet divided by the derate) and
// rise_end, fall_end (volts at the end of each segment)
std::string arc_point(const ArcPoint &point, const EdgePlan &plan, const Thresholds &thresholds, double vdd,
                      const std::string &input_node, const std::string &output_node, bool output_follows_input);

// the .control lines of a pin-capacitance deck; keys rise_capacitance and fall_capacitance
// (farads, settled charge over swing) and rise_end, fall_end of the output
std::string pincap_point(const EdgePlan &plan, double vdd, const std::string &input_node,
                         const std::string &output_node, bool output_follows_input);

}  // namespace sm::character
