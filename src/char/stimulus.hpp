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

// the share of the ramp at which the input crosses its delay threshold
double input_share(const Thresholds &thresholds, bool input_rises);

// full-swing time of a straight ramp whose lower-to-upper time over the derate is the slew
double ramp_rise(const Thresholds &thresholds, double slew);
double ramp_fall(const Thresholds &thresholds, double slew);

// Each measured edge is a transient of its own from the DC operating point of its first input
// level. The input stays there until kLead, ramps to the other rail and stays. The edge is run
// twice: a settling run under ngspice's truncation-error control alone, which proves that the
// output settles and finds where its edge lies, and an edge run whose step is capped from the
// start until the output has passed its last slew threshold, which gives the values.
constexpr double kLead = 1e-12;

// ngspice's default chgtol of 1e-14 C exceeds the charge on a cell's own nodes, so its truncation-error
// control never limits the step and a knee of the output is followed by the cap alone. The edge run
// therefore tightens the control; the settling run keeps ngspice's defaults, which every settling run
// sets again because an option holds for the rest of the session.
constexpr double kEdgeReltolShare = 0.1;  // of the deck's reltol, which the settling run takes
constexpr double kEdgeTrtol = 1.0;
constexpr double kEdgeChgtol = 1e-16;
constexpr double kSettleTrtol = 7.0;
constexpr double kSettleChgtol = 1e-14;

// bounds on a cell's output: settle_ns and settle_kohm bound the time it takes to settle from
// above (settle_ns at no load, settle_kohm its output resistance), edge_kohm and edge_gain bound
// how fast its edge can be
struct DriveBounds {
  double settle_ns = 0;
  double settle_kohm = 0;
  double edge_kohm = 0;
  double edge_gain = 0;  // the output edge is at least the input ramp over this gain
};

// times in seconds
struct SettleRun {
  double ramp = 0;
  double stop = 0;  // the output must be within 1% of its rail here
  double step = 0;  // print step, which is also ngspice's own step limit (stop / 50)
};

// slew in ns, load in pF
SettleRun plan_settle(const Thresholds &thresholds, bool input_rises, double slew, double load,
                      const DriveBounds &drive);

// what the settling run found of the output edge, in seconds
struct Settled {
  double last = 0;        // crossing of the output's last slew threshold
  double transition = 0;  // time between the output's slew thresholds, not derated
  double step = 0;        // the settling run's print step, which bounds how far off its crossings may lie
};

// The edge run resolves the faster of the input ramp and the output edge to a twentieth of it (fine,
// times share) and the slower to a twentieth of its own (cap). Where the ramp is the faster,
// breakpoints cover the ramp; where the output edge is more than kSlowRamp times faster, breakpoints
// cover the output edge as the settling run placed it, widened by the settling run's step on either
// side. Between two breakpoints ngspice starts at a tenth of their spacing and at most doubles its
// step, so breakpoints two fine steps apart keep every step within one. In between the two, the cap
// is the fine step itself. The run stops after the input's threshold and the output's last slew
// crossing, by a tenth of the transition, the settling run's step and four fine steps.
constexpr double kSlowRamp = 10.0;

struct EdgeRun {
  double ramp = 0;
  double fine = 0;         // a twentieth of the faster of ramp and output edge, times share
  double cap = 0;          // largest step
  int breakpoints = 0;     // breakpoints of the step source, which drives nothing, 0 where the cap is fine
  double from = 0;         // the first of them
  double spacing = 0;      // two fine steps
  double stop = 0;         // past the input's threshold and the output's last slew threshold
};

// share 1 for the tables, 0.25 for the convergence reference; input_share is the input threshold's
// share of the ramp; throws on a settling result that is not finite and above zero
EdgeRun plan_edge(double ramp, const Settled &settled, double share = 1.0, double input_share = 0.5);

// largest step ngspice may take at time t of one measured edge: within the breakpoints half their
// spacing, the edge run's cap elsewhere up to its stop, and beyond it, where only the settling run
// goes on, the settling run's own limit
double step_limit(const SettleRun &settle, const EdgeRun &edge, double t);

// time points of an edge run
double edge_cost(const EdgeRun &run);

struct ArcPoint {
  int index = 0;
  double slew = 0;  // ns
  double load = 0;  // pF, external
};

struct Nodes {
  std::string input;
  std::string output;
  bool output_follows_input = true;
};

// .control lines of one point: for the input's falling edge and then its rising edge, the settling
// run, the edge run's plan worked out in the deck by the rule of plan_edge, and the edge run. Keys,
// with P the output's direction (rise or fall): cell_P and P_transition (seconds, the slew not yet
// divided by the derate) of the edge run; P_last, P_edge and P_end (volts at the settling stop) of
// the settling run; P_cap, P_stop, P_breakpoints and P_from of the plan; steps_a and steps_b, the time points
// of both runs of each edge. reltol is the deck's, which the settling runs take.
std::string arc_point(const ArcPoint &point, const SettleRun &falling, const SettleRun &rising, double share,
                      double reltol, const Thresholds &thresholds, double vdd, const Nodes &nodes);

// An edge of a three-state arc. The pull is a resistance from the output to a rail. An enable edge
// starts with the output held by the pull at the rail it leaves, and the pull is released before
// the input ramp; a disable edge starts driven to its full rail, and the pull toward the other rail
// is connected at the start of the ramp.
struct ThreeStateEdge {
  SettleRun run;
  bool output_rises = true;
  bool disable = false;  // delay to the output leaving its driven level by a tenth of the swing
  std::string setup;     // deck lines ahead of the edge's runs, such as side inputs
};

// share of the swing by which a disabled output leaves its driven level; the edge between it and
// twice it plans a disable edge's step and stop, and its time is measured but not written
constexpr double kDisableShare = 0.1;

// .control lines of one point of a three-state arc: edge a, whose output falls, then edge b, whose
// output rises, both with the related pin moving the same way; keys as for arc_point
std::string three_state_point(const ArcPoint &point, const ThreeStateEdge &falling_output,
                              const ThreeStateEdge &rising_output, bool input_rises, double share, double reltol,
                              const Thresholds &thresholds, double vdd, const Nodes &nodes);

// .control lines of one point that solves only the DC points of a disable arc's two edges with the pull
// connected: the side inputs that leave the output high, with the pull toward 0 (fall_sag), then those
// that leave it low, with the pull toward the supply (rise_sag); keys fall_sag and rise_sag, in volts
std::string disable_sag_point(int index, const std::string &falling_sides, const std::string &rising_sides,
                              bool input_rises, double vdd, const Nodes &nodes);

// .control lines of an output-capacitance deck: the output is driven like an input with its driver
// off, each edge from the steady state of its first level, and the charge is integrated from the
// start of the ramp to window (s) after its end; keys rise_capacitance, fall_capacitance, steps_a
// and steps_b
std::string output_capacitance_point(const Thresholds &thresholds, double slew, double window, double vdd);

// a rough count of a point's time points before its settling runs, to balance decks
double estimate_cost(const SettleRun &falling, const SettleRun &rising, double load, const DriveBounds &drive);

// .control lines of a pin-capacitance deck; keys rise_capacitance and fall_capacitance (farads,
// settled charge over swing), rise_end and fall_end of the output, and steps_a and steps_b. Each edge runs from the steady
// state to its settling stop under a cap of a twentieth of the faster of the ramp and the fastest
// output edge that the bounds allow.
std::string pincap_point(const Thresholds &thresholds, double slew, double load, const DriveBounds &drive, double vdd,
                         const Nodes &nodes);

// .control lines of one point of a receiver-capacitance deck, whose input ramp has a corner at its delay
// threshold. For the input's falling edge (a) and then its rising edge (b), each from the steady state of its
// first level, the input source's charge is integrated from the start of the ramp to the threshold, from there
// to the end of the ramp, and to the settling stop. Keys, with P the input's direction: P_1 and P_2 (farads, the
// two windows' charges over their shares of the swing), P_settled (the settled charge over the swing), end_a and
// end_b (the output's volts at each settling stop), steps_a and steps_b.
std::string receiver_point(int index, const Thresholds &thresholds, double slew, double load, const DriveBounds &drive,
                           double vdd, const Nodes &nodes);

}  // namespace sm::character
