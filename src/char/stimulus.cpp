#include "char/stimulus.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "deck/deck.hpp"

namespace sm::character {

using deck::format_number;

namespace {

constexpr double kSettleTimeConstants = 6.0;
constexpr double kFastestOutputEdge = 5e-12;
constexpr double kStepsPerEdge = 20.0;
constexpr double kSettleSteps = 50.0;

// the edge run goes this far past the output's last slew threshold, in transitions and fine steps,
// and a settling step more, because the settling run places that crossing only to its own looser step
constexpr double kPastTransition = 0.1;
constexpr double kPastFineSteps = 4.0;

// time points of a settling run, about what the inverter and the NAND take at three corners
constexpr double kSettleCost = 90.0;
constexpr double kBreakpointCost = 4.0;

// ngspice must reach the stop time itself, so each run goes a little further
constexpr double kRunPast = 1.01;

struct OutputEdge {
  std::string prefix, direction;
  double delay_level, first_level, second_level;
  double slew_first = -1, slew_second = -1;  // the edge run's slew levels, when not first and second
};

OutputEdge output_edge(bool rises, const Thresholds &thresholds, double vdd) {
  if (rises)
    return {"rise", "rise", vdd * thresholds.output_rise / 100.0, vdd * thresholds.lower_rise / 100.0,
            vdd * thresholds.upper_rise / 100.0};
  return {"fall", "fall", vdd * thresholds.output_fall / 100.0, vdd * thresholds.upper_fall / 100.0,
          vdd * thresholds.lower_fall / 100.0};
}

std::string pwl(bool input_rises, double ramp, double stop, double vdd) {
  auto first = format_number(input_rises ? 0.0 : vdd);
  auto second = format_number(input_rises ? vdd : 0.0);
  std::ostringstream out;
  out << "[ 0 " << first << " " << format_number(kLead) << " " << first << " " << format_number(kLead + ramp) << " "
      << second << " " << format_number(stop) << " " << second << " ]";
  return out.str();
}

// breakpoints two fine steps apart along a ramp that is faster than the output edge
int ramp_breakpoints(double share) { return static_cast<int>(std::lround(kStepsPerEdge / 2 / share)) - 1; }

std::string options(double reltol, double trtol, double chgtol) {
  return "option reltol=" + format_number(reltol) + " trtol=" + format_number(trtol) +
         " chgtol=" + format_number(chgtol) + "\n";
}

// a measured value outlives its plot as a variable of the same name; the variable is cleared
// before each run, so that a failed measure prints nothing rather than the last point's value
std::string keep(const std::string &name) { return "set " + name + " = \"$&" + name + "\"\n"; }
std::string clear(const std::string &names) { return "unset " + names + "\n"; }

// settling run, plan and edge run of one input edge; the plan's lines follow plan_edge
std::string edge_runs(const std::string &tag, const SettleRun &run, double share, double reltol, bool input_rises,
                      const OutputEdge &edge, const Thresholds &thresholds, double vdd, const Nodes &nodes,
                      const std::string &setup = "") {
  std::ostringstream out;
  auto end = run.stop * kRunPast;
  auto ramp = format_number(run.ramp);
  auto input_level = vdd * (input_rises ? thresholds.input_rise : thresholds.input_fall) / 100.0;
  auto input_time = format_number(kLead + run.ramp * input_share(thresholds, input_rises));
  auto names = {"last", "edge", "end", "fine", "cap", "stop", "split", "from", "delay", "slew", "settled", "steps"};
  std::string all;
  for (const auto *name : names) all += std::string(all.empty() ? "" : " ") + name + "_" + tag;
  out << clear(all);
  out << setup;

  // settling run
  out << options(reltol, kSettleTrtol, kSettleChgtol);
  out << "alter @vstep[pwl] = [ 0 0 1 0 ]\n";
  out << "alter @vin[pwl] = " << pwl(input_rises, run.ramp, end, vdd) << "\n";
  out << "tran " << format_number(run.step) << " " << format_number(end) << "\n";
  out << "meas tran last_" << tag << " when v(" << nodes.output << ")=" << format_number(edge.second_level) << " "
      << edge.direction << "=1\n";
  out << "meas tran edge_" << tag << " trig v(" << nodes.output << ") val=" << format_number(edge.first_level) << " "
      << edge.direction << "=1 targ v(" << nodes.output << ") val=" << format_number(edge.second_level) << " "
      << edge.direction << "=1\n";
  out << "meas tran end_" << tag << " find v(" << nodes.output << ") at=" << format_number(run.stop) << "\n";
  out << "let settled_" << tag << " = length(time)\n";

  // plan, by the rule of plan_edge
  auto t = [&](const std::string &name) { return name + "_" + tag; };
  auto share_text = format_number(share);
  auto steps = format_number(kStepsPerEdge);
  out << "let " << t("fine") << " = " << t("edge") << "\n";
  out << "if " << ramp << " < " << t("fine") << "\n  let " << t("fine") << " = " << ramp << "\nend\n";
  out << "let " << t("fine") << " = " << t("fine") << " / " << steps << " * " << share_text << "\n";
  out << "let " << t("cap") << " = " << t("fine") << "\n";
  out << "let " << t("split") << " = 0\n";
  out << "let " << t("from") << " = 0\n";
  out << "if " << ramp << " < " << t("edge") << "\n";
  out << "  let " << t("cap") << " = " << t("edge") << " / " << steps << " * " << share_text << "\n";
  out << "  let " << t("from") << " = " << format_number(kLead) << " + 2 * " << t("fine") << "\n";
  out << "  let " << t("split") << " = " << ramp_breakpoints(share) << "\n";
  out << "end\n";
  out << "if " << ramp << " > " << format_number(kSlowRamp) << " * " << t("edge") << "\n";
  out << "  let " << t("cap") << " = " << ramp << " / " << steps << " * " << share_text << "\n";
  out << "  let " << t("from") << " = " << t("last") << " - " << t("edge") << " - " << format_number(run.step) << "\n";
  out << "  if " << t("from") << " < " << format_number(kLead) << "\n    let " << t("from") << " = "
      << format_number(kLead) << "\n  end\n";
  out << "  let " << t("split") << " = floor((" << t("last") << " + " << format_number(kPastTransition) << " * "
      << t("edge") << " + " << format_number(run.step) << " - " << t("from") << ") / (2 * " << t("fine") << ")) + 1\n";
  out << "end\n";
  out << "let " << t("stop") << " = " << t("last") << " + " << format_number(kPastTransition) << " * " << t("edge")
      << " + " << format_number(run.step) << "\n";
  out << "if " << t("stop") << " < " << input_time << "\n  let " << t("stop") << " = " << input_time << "\nend\n";
  out << "let " << t("stop") << " = " << t("stop") << " + " << format_number(kPastFineSteps) << " * " << t("fine") << "\n";
  for (const auto *name : {"last", "edge", "end", "cap", "stop", "split", "from", "settled"})
    out << keep(name + std::string("_") + tag);

  // edge run; the step source carries the breakpoints and drives nothing
  out << options(reltol * kEdgeReltolShare, kEdgeTrtol, kEdgeChgtol);
  out << "if " << t("split") << " > 0\n";
  out << "  let " << t("index") << " = vector(2 * " << t("split") << ")\n";
  out << "  let " << t("pair") << " = floor(" << t("index") << " / 2)\n";
  out << "  let " << t("pwl") << " = (1 - (" << t("index") << " - 2 * " << t("pair") << ")) * (" << t("from")
      << " + " << t("pair") << " * 2 * " << t("fine") << ")\n";
  out << "  alter @vstep[pwl] = " << t("pwl") << "\n";
  out << "end\n";
  out << "tran $cap_" << tag << " $stop_" << tag << " 0 $cap_" << tag << "\n";
  out << "meas tran delay_" << tag << " trig v(" << nodes.input << ") val=" << format_number(input_level) << " "
      << (input_rises ? "rise" : "fall") << "=1 targ v(" << nodes.output << ") val=" << format_number(edge.delay_level)
      << " " << edge.direction << "=1\n";
  auto slew_first = edge.slew_first < 0 ? edge.first_level : edge.slew_first;
  auto slew_second = edge.slew_second < 0 ? edge.second_level : edge.slew_second;
  out << "meas tran slew_" << tag << " trig v(" << nodes.output << ") val=" << format_number(slew_first) << " "
      << edge.direction << "=1 targ v(" << nodes.output << ") val=" << format_number(slew_second) << " "
      << edge.direction << "=1\n";
  out << "let steps_" << tag << " = $settled_" << tag << " + length(time)\n";
  out << keep("delay_" + tag) << keep("slew_" + tag) << keep("steps_" + tag);
  out << "destroy all\n";
  return out.str();
}

void check_positive(double value, const std::string &what) {
  if (!std::isfinite(value) || !(value > 0)) throw std::invalid_argument(what + " must be finite and above zero");
}

}  // namespace

Thresholds thresholds(const liberty::Conventions &conventions) {
  Thresholds out;
  out.input_rise = conventions.input_threshold_pct_rise;
  out.input_fall = conventions.input_threshold_pct_fall;
  out.output_rise = conventions.output_threshold_pct_rise;
  out.output_fall = conventions.output_threshold_pct_fall;
  out.lower_rise = conventions.slew_lower_threshold_pct_rise;
  out.upper_rise = conventions.slew_upper_threshold_pct_rise;
  out.lower_fall = conventions.slew_lower_threshold_pct_fall;
  out.upper_fall = conventions.slew_upper_threshold_pct_fall;
  out.derate = conventions.slew_derate_from_library;
  return out;
}

double input_share(const Thresholds &thresholds, bool input_rises) {
  return (input_rises ? thresholds.input_rise : 100.0 - thresholds.input_fall) / 100.0;
}

double ramp_rise(const Thresholds &thresholds, double slew) {
  return slew * thresholds.derate / ((thresholds.upper_rise - thresholds.lower_rise) / 100.0);
}

double ramp_fall(const Thresholds &thresholds, double slew) {
  return slew * thresholds.derate / ((thresholds.upper_fall - thresholds.lower_fall) / 100.0);
}

SettleRun plan_settle(const Thresholds &thresholds, bool input_rises, double slew, double load,
                      const DriveBounds &drive) {
  SettleRun run;
  run.ramp = (input_rises ? ramp_rise(thresholds, slew) : ramp_fall(thresholds, slew)) * 1e-9;
  run.stop = kLead + run.ramp + drive.settle_ns * 1e-9 + kSettleTimeConstants * drive.settle_kohm * 1e3 * load * 1e-12;
  run.step = run.stop / kSettleSteps;
  return run;
}

EdgeRun plan_edge(double ramp, const Settled &settled, double share, double input_share) {
  check_positive(ramp, "the input ramp");
  check_positive(settled.last, "the output's last slew crossing");
  check_positive(settled.transition, "the output transition");
  check_positive(share, "the share of the step cap");
  if (!std::isfinite(settled.step) || settled.step < 0)
    throw std::invalid_argument("the settling run's step must be finite and not below zero");
  if (!(input_share > 0) || !(input_share < 1)) throw std::invalid_argument("the input threshold must lie inside the ramp");
  EdgeRun run;
  run.ramp = ramp;
  run.fine = std::min(ramp, settled.transition) / kStepsPerEdge * share;
  run.cap = run.fine;
  run.spacing = 2 * run.fine;
  if (ramp < settled.transition) {
    run.cap = settled.transition / kStepsPerEdge * share;
    run.from = kLead + run.spacing;
    run.breakpoints = ramp_breakpoints(share);
  } else if (ramp > kSlowRamp * settled.transition) {
    run.cap = ramp / kStepsPerEdge * share;
    run.from = std::max(kLead, settled.last - settled.transition - settled.step);
    double to = settled.last + kPastTransition * settled.transition + settled.step;
    run.breakpoints = static_cast<int>(std::floor((to - run.from) / run.spacing)) + 1;
  }
  run.stop = std::max(kLead + ramp * input_share,
                      settled.last + kPastTransition * settled.transition + settled.step) +
             kPastFineSteps * run.fine;
  return run;
}

double step_limit(const SettleRun &settle, const EdgeRun &edge, double t) {
  if (t > edge.stop) return settle.step;
  if (edge.breakpoints > 0 && t >= edge.from && t <= edge.from + edge.spacing * (edge.breakpoints - 1))
    return std::min(edge.cap, edge.spacing / 2);
  return edge.cap;
}

// a breakpoint costs about four time points
double edge_cost(const EdgeRun &run) { return run.stop / run.cap + kBreakpointCost * run.breakpoints; }

double estimate_cost(const SettleRun &falling, const SettleRun &rising, double load, const DriveBounds &drive) {
  double cost = 0;
  for (const auto *run : {&falling, &rising}) {
    double transition = std::max(run->ramp / 10, 0.7 * drive.settle_kohm * 1e3 * load * 1e-12);
    cost += kSettleCost + edge_cost(plan_edge(run->ramp, {kLead + run->ramp + transition, transition, run->step}));
  }
  return cost;
}

std::string arc_point(const ArcPoint &point, const SettleRun &falling, const SettleRun &rising, double share,
                      double reltol, const Thresholds &thresholds, double vdd, const Nodes &nodes) {
  auto edge_a = output_edge(!nodes.output_follows_input, thresholds, vdd);
  auto edge_b = output_edge(nodes.output_follows_input, thresholds, vdd);
  std::ostringstream out;
  out << "* point " << point.index << " slew " << format_number(point.slew) << " ns load "
      << format_number(point.load) << " pF\n";
  out << "alter cload " << format_number(point.load * 1e-12) << "\n";
  out << edge_runs("a", falling, share, reltol, false, edge_a, thresholds, vdd, nodes);
  out << edge_runs("b", rising, share, reltol, true, edge_b, thresholds, vdd, nodes);
  out << "echo \"SM point=" << point.index;
  for (const auto &[tag, edge] : {std::pair<std::string, OutputEdge>{"a", edge_a}, {"b", edge_b}}) {
    auto p = edge.prefix;
    out << " cell_" << p << "=$delay_" << tag << " " << p << "_transition=$slew_" << tag << " " << p << "_last=$last_"
        << tag << " " << p << "_edge=$edge_" << tag << " " << p << "_end=$end_" << tag << " " << p << "_cap=$cap_"
        << tag << " " << p << "_stop=$stop_" << tag << " " << p << "_breakpoints=$split_" << tag << " " << p
        << "_from=$from_" << tag << " steps_" << tag
        << "=$steps_" << tag;
  }
  out << "\"\n";
  return out.str();
}

namespace {

// the driven level with the pull connected, at the DC point of the edge's first vector
std::string sag_lines(const std::string &tag, bool input_rises, double vdd, const Nodes &nodes) {
  auto first = format_number(input_rises ? 0.0 : vdd);
  return "unset sag_" + tag + "\nalter @vin[pwl] = [ 0 " + first + " 1 " + first + " ]\n" +
         "alter @vpull_on[pwl] = [ 0 1 1 1 ]\nop\nlet sag_" + tag + " = v(" + nodes.output + ")\n" + keep("sag_" + tag) +
         "destroy all\n";
}

}  // namespace

std::string disable_sag_point(int index, const std::string &falling_sides, const std::string &rising_sides,
                              bool input_rises, double vdd, const Nodes &nodes) {
  std::ostringstream out;
  out << "* point " << index << " driven levels with the pull connected\n";
  out << falling_sides << "alter vpull_to dc = 0\n" << sag_lines("a", input_rises, vdd, nodes);
  out << rising_sides << "alter vpull_to dc = " << format_number(vdd) << "\n" << sag_lines("b", input_rises, vdd, nodes);
  out << "echo \"SM point=" << index << " fall_sag=$sag_a rise_sag=$sag_b\"\n";
  return out.str();
}

std::string three_state_point(const ArcPoint &point, const ThreeStateEdge &falling_output,
                              const ThreeStateEdge &rising_output, bool input_rises, double share, double reltol,
                              const Thresholds &thresholds, double vdd, const Nodes &nodes) {
  std::ostringstream out;
  out << "* point " << point.index << " slew " << format_number(point.slew) << " ns load "
      << format_number(point.load) << " pF\n";
  out << "alter cload " << format_number(point.load * 1e-12) << "\n";
  std::string keys;
  for (const auto &[tag, edge] : {std::pair<std::string, const ThreeStateEdge *>{"a", &falling_output},
                                  {"b", &rising_output}}) {
    auto output = output_edge(edge->output_rises, thresholds, vdd);
    if (edge->disable) {
      // the run ends soon after the 20% crossing, and the edge from 10% to 20% plans its step,
      // because the pull's whole transient lasts hundreds of times longer at large loads; the 10%
      // point lies a whole such edge before the stop, well beyond the settling run's error
      auto level = [&](double share) { return edge->output_rises ? vdd * share : vdd * (1 - share); };
      output.delay_level = level(kDisableShare);
      output.first_level = level(kDisableShare);
      output.second_level = level(2 * kDisableShare);

      // the edge run's own edge, from half the share to all of it, ends at the delay's crossing and
      // so before the stop, which the settling run places only to its looser step
      output.slew_first = level(kDisableShare / 2);
      output.slew_second = level(kDisableShare);
    }

    // the pull holds the starting rail until before the ramp, or pulls toward the other from it
    bool toward_high = edge->disable == edge->output_rises;
    auto on = edge->disable ? "[ 0 0 " + format_number(kLead) + " 0 " + format_number(kLead * 1.1) + " 1 ]"
                            : "[ 0 1 " + format_number(kLead * 0.4) + " 1 " + format_number(kLead * 0.5) + " 0 ]";
    auto setup = edge->setup + "alter vpull_to dc = " + format_number(toward_high ? vdd : 0.0) + "\n";
    auto p = output.prefix;
    setup += "alter @vpull_on[pwl] = " + on + "\n";
    out << edge_runs(tag, edge->run, share, reltol, input_rises, output, thresholds, vdd, nodes, setup);
    keys += " cell_" + p + "=$delay_" + tag + " " + p + "_transition=$slew_" + tag + " " + p + "_last=$last_" + tag +
            " " + p + "_edge=$edge_" + tag + " " + p + "_end=$end_" + tag + " " + p + "_cap=$cap_" + tag + " " + p +
            "_stop=$stop_" + tag + " " + p + "_breakpoints=$split_" + tag + " " + p + "_from=$from_" + tag + " steps_" + tag +
            "=$steps_" + tag;
  }
  out << "echo \"SM point=" << point.index << keys << "\"\n";
  return out.str();
}

std::string output_capacitance_point(const Thresholds &thresholds, double slew, double window, double vdd) {
  check_positive(window, "the integration window");
  std::ostringstream out;
  auto swing = format_number(vdd);
  for (bool input_rises : {false, true}) {
    auto ramp = (input_rises ? ramp_rise(thresholds, slew) : ramp_fall(thresholds, slew)) * 1e-9;
    auto stop = kLead + ramp + window;
    auto cap = format_number(ramp / kStepsPerEdge);
    auto end = stop * kRunPast;
    auto tag = std::string(input_rises ? "b" : "a");
    out << clear("charge_" + tag + " steps_" + tag);
    out << "alter @vin[pwl] = " << pwl(input_rises, ramp, end, vdd) << "\n";
    out << "tran " << cap << " " << format_number(end) << " 0 " << cap << "\n";
    out << "meas tran charge_" << tag << " integ i(vin) from=" << format_number(kLead)
        << " to=" << format_number(stop) << "\n";
    out << "let steps_" << tag << " = length(time)\n";
    out << keep("charge_" + tag) << keep("steps_" + tag);
    out << "destroy all\n";
  }
  out << "let c_fall = ($charge_a) / " << swing << "\n";
  out << "let c_rise = -1 * ($charge_b) / " << swing << "\n";
  out << "echo \"SM point=0 rise_capacitance=$&c_rise fall_capacitance=$&c_fall steps_a=$steps_a steps_b=$steps_b\"\n";
  return out.str();
}

std::string pincap_point(const Thresholds &thresholds, double slew, double load, const DriveBounds &drive, double vdd,
                         const Nodes &nodes) {
  std::ostringstream out;
  auto swing = format_number(vdd);
  for (bool input_rises : {false, true}) {
    auto run = plan_settle(thresholds, input_rises, slew, load, drive);
    auto fastest = std::max(kFastestOutputEdge + drive.edge_kohm * 1e3 * load * 1e-12, run.ramp / drive.edge_gain);
    auto cap = format_number(std::min(run.ramp, fastest) / kStepsPerEdge);
    auto end = run.stop * kRunPast;
    auto tag = std::string(input_rises ? "b" : "a");
    out << clear("charge_" + tag + " end_" + tag + " steps_" + tag);
    out << "alter @vin[pwl] = " << pwl(input_rises, run.ramp, end, vdd) << "\n";
    out << "tran " << cap << " " << format_number(end) << " 0 " << cap << "\n";
    out << "meas tran charge_" << tag << " integ i(vin) from=" << format_number(kLead)
        << " to=" << format_number(run.stop) << "\n";
    out << "meas tran end_" << tag << " find v(" << nodes.output << ") at=" << format_number(run.stop) << "\n";
    out << "let steps_" << tag << " = length(time)\n";
    out << keep("charge_" + tag) << keep("end_" + tag) << keep("steps_" + tag);
    out << "destroy all\n";
  }
  out << "let c_fall = ($charge_a) / " << swing << "\n";
  out << "let c_rise = -1 * ($charge_b) / " << swing << "\n";
  auto end_a = nodes.output_follows_input ? "fall_end" : "rise_end";
  auto end_b = nodes.output_follows_input ? "rise_end" : "fall_end";
  out << "echo \"SM point=0 rise_capacitance=$&c_rise fall_capacitance=$&c_fall " << end_a << "=$end_a " << end_b
      << "=$end_b steps_a=$steps_a steps_b=$steps_b\"\n";
  return out.str();
}

std::string receiver_point(int index, const Thresholds &thresholds, double slew, double load, const DriveBounds &drive,
                           double vdd, const Nodes &nodes) {
  std::ostringstream out;
  std::string keys;
  for (bool input_rises : {false, true}) {
    auto run = plan_settle(thresholds, input_rises, slew, load, drive);
    auto fastest = std::max(kFastestOutputEdge + drive.edge_kohm * 1e3 * load * 1e-12, run.ramp / drive.edge_gain);
    auto cap = format_number(std::min(run.ramp, fastest) / kStepsPerEdge);
    auto end = run.stop * kRunPast;
    auto share = input_share(thresholds, input_rises);
    auto threshold = kLead + run.ramp * share;
    auto tag = std::string(input_rises ? "b" : "a");
    auto direction = std::string(input_rises ? "rise" : "fall");
    auto first = input_rises ? 0.0 : vdd, second = input_rises ? vdd : 0.0;

    // the threshold is a corner of the source, so that a time point falls on the window's edge
    out << clear("first_" + tag + " second_" + tag + " charge_" + tag + " end_" + tag + " steps_" + tag);
    out << "alter @vin[pwl] = [ 0 " << format_number(first) << " " << format_number(kLead) << " "
        << format_number(first) << " " << format_number(threshold) << " "
        << format_number(first + (second - first) * share) << " " << format_number(kLead + run.ramp) << " "
        << format_number(second) << " " << format_number(end) << " " << format_number(second) << " ]\n";
    out << "tran " << cap << " " << format_number(end) << " 0 " << cap << "\n";
    out << "meas tran first_" << tag << " integ i(vin) from=" << format_number(kLead) << " to=" << format_number(threshold)
        << "\n";
    out << "meas tran second_" << tag << " integ i(vin) from=" << format_number(threshold)
        << " to=" << format_number(kLead + run.ramp) << "\n";
    out << "meas tran charge_" << tag << " integ i(vin) from=" << format_number(kLead) << " to=" << format_number(run.stop)
        << "\n";
    out << "meas tran end_" << tag << " find v(" << nodes.output << ") at=" << format_number(run.stop) << "\n";
    out << "let steps_" << tag << " = length(time)\n";
    out << keep("first_" + tag) << keep("second_" + tag) << keep("charge_" + tag) << keep("end_" + tag)
        << keep("steps_" + tag);
    out << "destroy all\n";

    // the source delivers negative current into a rising input
    auto sign = input_rises ? "-1 * " : "";
    out << "let " << direction << "_1 = " << sign << "($first_" << tag << ") / " << format_number(vdd * share) << "\n";
    out << "let " << direction << "_2 = " << sign << "($second_" << tag << ") / " << format_number(vdd * (1 - share))
        << "\n";
    out << "let " << direction << "_settled = " << sign << "($charge_" << tag << ") / " << format_number(vdd) << "\n";
    keys += " " + direction + "_1=$&" + direction + "_1 " + direction + "_2=$&" + direction + "_2 " + direction +
            "_settled=$&" + direction + "_settled end_" + tag + "=$end_" + tag + " steps_" + tag + "=$steps_" + tag;
  }
  out << "echo \"SM point=" << index << keys << "\"\n";
  return out.str();
}

}  // namespace sm::character
