#include "char/stimulus.hpp"

#include <algorithm>
#include <sstream>

#include "deck/deck.hpp"

namespace sm::character {

using deck::format_number;

namespace {

constexpr double kPrepare = 0.1e-9;
constexpr double kSettleFloor = 0.2e-9;
constexpr double kSettleTimeConstants = 6.0;
constexpr double kFastestOutputEdge = 5e-12;

double settle_time(double load_farads, double settle_kohm) {
  return kSettleFloor + kSettleTimeConstants * settle_kohm * 1e3 * load_farads;
}

// the fastest output edge that the load and the input ramp allow
double output_edge(double load_farads, double ramp, const DriveBounds &drive) {
  return std::max(kFastestOutputEdge + drive.edge_kohm * 1e3 * load_farads, ramp / drive.edge_gain);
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

double ramp_rise(const Thresholds &thresholds, double slew) {
  return slew * thresholds.derate / ((thresholds.upper_rise - thresholds.lower_rise) / 100.0);
}

double ramp_fall(const Thresholds &thresholds, double slew) {
  return slew * thresholds.derate / ((thresholds.upper_fall - thresholds.lower_fall) / 100.0);
}

std::string EdgePlan::pwl(double vdd) const {
  std::ostringstream out;
  auto v = format_number(vdd);
  out << "[ 0 0 " << format_number(prepare) << " 0 " << format_number(prepare + ramp_rise) << " " << v << " "
      << format_number(edge_a) << " " << v << " " << format_number(edge_a + ramp_fall) << " 0 "
      << format_number(edge_b) << " 0 " << format_number(edge_b + ramp_rise) << " " << v << " "
      << format_number(stop) << " " << v << " ]";
  return out.str();
}

EdgePlan plan_edges(const Thresholds &thresholds, double slew, double load, const DriveBounds &drive) {
  EdgePlan plan;
  plan.ramp_rise = ramp_rise(thresholds, slew) * 1e-9;
  plan.ramp_fall = ramp_fall(thresholds, slew) * 1e-9;
  auto settle = settle_time(load * 1e-12, drive.settle_kohm);
  plan.prepare = kPrepare;
  plan.edge_a = plan.prepare + plan.ramp_rise + settle;
  plan.edge_b = plan.edge_a + plan.ramp_fall + settle;
  plan.stop = plan.edge_b + plan.ramp_rise + settle;
  auto ramp = std::min(plan.ramp_rise, plan.ramp_fall);
  plan.max_step = std::min(ramp, output_edge(load * 1e-12, ramp, drive)) / 20.0;
  return plan;
}

namespace {

struct EdgeKeys {
  std::string delay, transition, end, direction;
  double delay_level, first_level, second_level;
};

// output edge caused by an input edge
EdgeKeys output_edge(bool output_rises, const Thresholds &thresholds, double vdd) {
  if (output_rises)
    return {"cell_rise", "rise_transition", "rise_end", "rise", vdd * thresholds.output_rise / 100.0,
            vdd * thresholds.lower_rise / 100.0, vdd * thresholds.upper_rise / 100.0};
  return {"cell_fall", "fall_transition", "fall_end", "fall", vdd * thresholds.output_fall / 100.0,
          vdd * thresholds.upper_fall / 100.0, vdd * thresholds.lower_fall / 100.0};
}

void measure_edge(std::ostringstream &out, const std::string &tag, const std::string &input_node,
                  const std::string &input_direction, double input_level, const std::string &output_node,
                  const EdgeKeys &keys, double from, double until) {
  auto td = format_number(from);
  out << "meas tran d_" << tag << " trig v(" << input_node << ") val=" << format_number(input_level) << " td=" << td
      << " " << input_direction << "=1 targ v(" << output_node << ") val=" << format_number(keys.delay_level)
      << " td=" << td << " " << keys.direction << "=1\n";
  out << "meas tran s_" << tag << " trig v(" << output_node << ") val=" << format_number(keys.first_level)
      << " td=" << td << " " << keys.direction << "=1 targ v(" << output_node
      << ") val=" << format_number(keys.second_level) << " td=" << td << " " << keys.direction << "=1\n";
  out << "meas tran e_" << tag << " find v(" << output_node << ") at=" << format_number(until) << "\n";
}

}  // namespace

std::string arc_point(const ArcPoint &point, const EdgePlan &plan, const Thresholds &thresholds, double vdd,
                      const std::string &input_node, const std::string &output_node, bool output_follows_input) {
  std::ostringstream out;
  auto step = format_number(plan.max_step);
  out << "* point " << point.index << " slew " << format_number(point.slew) << " ns load "
      << format_number(point.load) << " pF\n";
  out << "alter cload " << format_number(point.load * 1e-12) << "\n";
  out << "alter @vin[pwl] = " << plan.pwl(vdd) << "\n";
  out << "tran " << step << " " << format_number(plan.stop + 2 * plan.max_step) << " 0 " << step << "\n";

  auto edge_a = output_edge(!output_follows_input, thresholds, vdd);
  auto edge_b = output_edge(output_follows_input, thresholds, vdd);
  measure_edge(out, "a", input_node, "fall", vdd * thresholds.input_fall / 100.0, output_node, edge_a, plan.edge_a,
               plan.edge_b);
  measure_edge(out, "b", input_node, "rise", vdd * thresholds.input_rise / 100.0, output_node, edge_b, plan.edge_b,
               plan.stop);

  out << "echo \"SM point=" << point.index << " " << edge_a.delay << "=$&d_a " << edge_a.transition << "=$&s_a "
      << edge_a.end << "=$&e_a " << edge_b.delay << "=$&d_b " << edge_b.transition << "=$&s_b " << edge_b.end
      << "=$&e_b\"\n";
  out << "destroy all\n";
  return out.str();
}

std::string pincap_point(const EdgePlan &plan, double vdd, const std::string &input_node,
                         const std::string &output_node, bool output_follows_input) {
  std::ostringstream out;
  auto step = format_number(plan.max_step);
  auto swing = format_number(vdd);
  out << "alter @vin[pwl] = " << plan.pwl(vdd) << "\n";
  out << "tran " << step << " " << format_number(plan.stop + 2 * plan.max_step) << " 0 " << step << "\n";
  out << "meas tran q_fall integ i(vin) from=" << format_number(plan.edge_a) << " to=" << format_number(plan.edge_b)
      << "\n";
  out << "meas tran q_rise integ i(vin) from=" << format_number(plan.edge_b) << " to=" << format_number(plan.stop)
      << "\n";
  out << "meas tran e_a find v(" << output_node << ") at=" << format_number(plan.edge_b) << "\n";
  out << "meas tran e_b find v(" << output_node << ") at=" << format_number(plan.stop) << "\n";
  out << "let c_fall = q_fall / " << swing << "\n";
  out << "let c_rise = -q_rise / " << swing << "\n";
  auto end_a = output_follows_input ? "fall_end" : "rise_end";
  auto end_b = output_follows_input ? "rise_end" : "fall_end";
  out << "echo \"SM point=0 rise_capacitance=$&c_rise fall_capacitance=$&c_fall " << end_a << "=$&e_a " << end_b
      << "=$&e_b\"\n";
  out << "destroy all\n";
  return out.str();
}

}  // namespace sm::character
