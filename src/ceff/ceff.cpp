#include "ceff/ceff.hpp"
#include "ceff/number.hpp"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <sstream>
#include <utility>

#include "models/models.hpp"

namespace sm::ceff {

namespace {

// the nodes from the root outwards, each after its parent, with the resistor in front of it
struct Walk {
  std::vector<std::string> order;
  std::map<std::string, std::string> parent;
  std::map<std::string, double> resistance;
};

struct Branch {
  std::string node;
  double resistance;
  std::size_t index;
};

Walk walk(const RcTree &tree) {
  if (tree.net.empty()) throw CeffError("an RC tree without a net name");
  std::string net = "net " + tree.net;

  // capacitances
  if (tree.root.empty()) throw CeffError(net + ": no root node");
  if (!tree.capacitance.count(tree.root)) throw CeffError(net + ": root node " + tree.root + " has no capacitance");
  for (const auto &[node, capacitance] : tree.capacitance)
    if (!std::isfinite(capacitance) || capacitance < 0.0)
      throw CeffError(net + ": node " + node + " has a capacitance of " + number(capacitance) + " pF");

  // resistors
  std::map<std::string, std::vector<Branch>> branches;
  for (std::size_t index = 0; index < tree.resistors.size(); ++index) {
    const auto &[from, to, resistance] = tree.resistors[index];
    std::string label = net + ": resistor " + from + " to " + to;
    if (from == to) throw CeffError(label + " connects node " + from + " to itself");
    if (!std::isfinite(resistance) || resistance < 0.0)
      throw CeffError(label + " has a resistance of " + number(resistance) + " kOhm");
    for (const std::string &node : {from, to})
      if (!tree.capacitance.count(node)) throw CeffError(label + ": node " + node + " has no capacitance");
    branches[from].push_back({to, resistance, index});
    branches[to].push_back({from, resistance, index});
  }

  // breadth first from the root
  Walk result;
  std::map<std::string, std::size_t> arrived_by;
  result.order.push_back(tree.root);
  arrived_by[tree.root] = tree.resistors.size();
  for (std::size_t next = 0; next < result.order.size(); ++next) {
    std::string node = result.order[next];
    for (const Branch &branch : branches[node]) {
      if (branch.index == arrived_by[node]) continue;
      if (arrived_by.count(branch.node))
        throw CeffError(net + ": the resistors form a loop through node " + branch.node);
      arrived_by[branch.node] = branch.index;
      result.parent[branch.node] = node;
      result.resistance[branch.node] = branch.resistance;
      result.order.push_back(branch.node);
    }
  }

  for (const auto &entry : tree.capacitance)
    if (!arrived_by.count(entry.first))
      throw CeffError(net + ": node " + entry.first + " is not reached from root " + tree.root);
  return result;
}

Moments through_resistor(const Moments &load, double resistance) {
  Moments result;
  result.y1 = load.y1;
  result.y2 = load.y2 - resistance * load.y1 * load.y1;
  result.y3 = load.y3 - 2.0 * resistance * load.y1 * load.y2 + resistance * resistance * load.y1 * load.y1 * load.y1;
  return result;
}

void check_thresholds(double lower, double upper, const std::string &label) {
  if (!std::isfinite(lower) || !std::isfinite(upper) || !(lower > 0.0) || !(upper > lower) || !(upper < 1.0))
    throw CeffError(label + ": slew thresholds " + number(lower) + " and " + number(upper) +
                    " must satisfy 0 < lower < upper < 1");
}


}  // namespace

Moments moments(const RcTree &tree) {
  Walk order = walk(tree);

  // leaves first, each subtree through its resistor into its parent
  std::map<std::string, Moments> subtree;
  for (const std::string &node : order.order) subtree[node].y1 = tree.capacitance.at(node);
  for (auto node = order.order.rbegin(); node != order.order.rend(); ++node) {
    if (*node == tree.root) continue;
    Moments seen = through_resistor(subtree[*node], order.resistance.at(*node));
    Moments &parent = subtree[order.parent.at(*node)];
    parent.y1 += seen.y1;
    parent.y2 += seen.y2;
    parent.y3 += seen.y3;
  }
  return subtree[tree.root];
}

PiModel pi_model(const Moments &moments) {
  std::string label = "moments y1 = " + number(moments.y1) + " pF, y2 = " + number(moments.y2) + " pF ns, y3 = " +
                      number(moments.y3) + " pF ns^2";
  if (!std::isfinite(moments.y1) || !std::isfinite(moments.y2) || !std::isfinite(moments.y3))
    throw CeffError(label + ": not finite");
  if (moments.y1 < 0.0) throw CeffError(label + ": y1 is negative");

  PiModel pi;
  if (moments.y2 == 0.0 && moments.y3 == 0.0) {
    pi.c1 = moments.y1;
    pi.pure_capacitance = true;
    return pi;
  }
  if (!(moments.y2 < 0.0) || !(moments.y3 > 0.0))
    throw CeffError(label + ": an RC tree gives y2 < 0 and y3 > 0");

  pi.c2 = moments.y2 * moments.y2 / moments.y3;
  pi.c1 = moments.y1 - pi.c2;
  pi.r = -moments.y3 * moments.y3 / (moments.y2 * moments.y2 * moments.y2);

  // a single RC section gives c1 = 0 up to rounding, which is cleared rather than refused
  if (pi.c1 < 0.0) {
    if (-pi.c1 > 1e-9 * moments.y1) throw CeffError(label + ": c1 = " + number(pi.c1) + " pF is negative");
    pi.c1 = 0.0;
  }
  return pi;
}

double total_capacitance(const RcTree &tree) {
  walk(tree);
  double total = 0.0;
  for (const auto &entry : tree.capacitance) total += entry.second;
  return total;
}

std::map<std::string, double> elmore(const RcTree &tree) {
  Walk order = walk(tree);

  // downstream capacitance of each node
  std::map<std::string, double> downstream;
  for (const std::string &node : order.order) downstream[node] = tree.capacitance.at(node);
  for (auto node = order.order.rbegin(); node != order.order.rend(); ++node)
    if (*node != tree.root) downstream[order.parent.at(*node)] += downstream[*node];

  std::map<std::string, double> delay;
  delay[tree.root] = 0.0;
  for (const std::string &node : order.order)
    if (node != tree.root)
      delay[node] = delay.at(order.parent.at(node)) + order.resistance.at(node) * downstream.at(node);
  return delay;
}

double ceff_of(const PiModel &pi, double t50) {
  if (!std::isfinite(t50) || !(t50 > 0.0)) throw CeffError("ceff: t50 of " + number(t50) + " ns is not positive");
  double tau = pi.r * pi.c2;
  if (!(tau > 0.0)) return pi.c1 + pi.c2;

  // expm1 keeps the shielded share exact when t50 is small against tau
  double ratio = t50 / tau;
  double shielded = -std::expm1(-ratio) / ratio;
  return pi.c1 + pi.c2 * (1.0 - shielded);
}

bool settled(double previous, double next, double tolerance) {
  // a zero change stops a net of zero capacitance, whose relative bound is zero
  double change = std::abs(next - previous);
  return change < tolerance * std::abs(next) || change == 0.0;
}

CeffResult iterate_ceff(const PiModel &pi, const std::function<double(double)> &slew_at, double lower, double upper,
                        const std::string &net, int max_steps, double tolerance, double limit) {
  std::string label = "net " + net;
  check_thresholds(lower, upper, label);
  if (max_steps < 2) throw CeffError(label + ": max_steps must be at least 2");
  if (!std::isfinite(tolerance) || !(tolerance > 0.0)) throw CeffError(label + ": tolerance must be positive");
  if (!slew_at) throw CeffError(label + ": no slew callback");
  if (!(limit > 0.0)) throw CeffError(label + ": the largest load must be positive");

  CeffResult result;
  auto excess = [&](double load) {
    double slew = slew_at(load);
    if (!std::isfinite(slew) || !(slew > 0.0))
      throw CeffError(label + ": the slew at load " + number(load) + " pF is " + number(slew) + " ns");
    ++result.steps;
    result.slew = slew;
    result.t50 = slew / (upper - lower) / 2.0;
    result.ceff = ceff_of(pi, result.t50);
    return result.ceff - load;
  };

  // a net without shielding needs no search
  double total = pi.c1 + pi.c2;
  if (pi.pure_capacitance || !(pi.c2 > 0.0) || !(pi.r > 0.0)) {
    if (total > limit) throw CeffError(label + ": the total " + number(total) + " pF lies above the last load index, " + number(limit) + " pF");
    excess(total);
    result.ceff = total;
    return result;
  }

  // Ceff lies between C1 and the total, where the charge-matched value crosses the load that gave it; the
  // bracket stops at the table's last load
  double high = std::min(total, limit), low = pi.c1;
  double excess_high = excess(high);
  if (excess_high >= 0.0) {
    if (high < total)
      throw CeffError(label + ": Ceff lies above the last load index, " + number(limit) + " pF, with a total of " + number(total) + " pF");
    result.ceff = total;
    return result;
  }
  double excess_low = excess(low);
  if (excess_low <= 0.0) {
    result.ceff = low;
    return result;
  }

  // secant steps inside the bracket; the end that stays is halved (Illinois), so that the bracket closes
  double previous = high;
  int kept = 0;
  while (result.steps < max_steps) {
    double next = (low * excess_high - high * excess_low) / (excess_high - excess_low);
    double value = excess(next);
    if (value == 0.0 || settled(previous, next, tolerance)) {
      result.ceff = next;
      return result;
    }
    previous = next;
    if (value > 0.0) {
      low = next;
      excess_low = value;
      if (kept == 1) excess_high /= 2.0;
      kept = 1;
    } else {
      high = next;
      excess_high = value;
      if (kept == -1) excess_low /= 2.0;
      kept = -1;
    }
  }
  throw CeffError(label + ": Ceff did not settle within " + std::to_string(max_steps) + " steps, last " +
                  number(previous) + " pF");
}

double table_value(const table::Table &table, double slew, double load, const std::string &where) {
  try {
    models::check_axis(table.index_1, "index_1", where);
    models::check_axis(table.index_2, "index_2", where);
  } catch (const models::ModelError &error) {
    throw CeffError(error.what());
  }
  if (table.values.size() != table.index_1.size() * table.index_2.size())
    throw CeffError(where + ": " + std::to_string(table.values.size()) + " values for a " +
                    std::to_string(table.index_1.size()) + " by " + std::to_string(table.index_2.size()) + " table");
  for (double value : table.values)
    if (!std::isfinite(value)) throw CeffError(where + ": the table holds a value that is not finite");

  const std::vector<double> &slews = table.index_1;
  const std::vector<double> &loads = table.index_2;
  if (!std::isfinite(slew) || slew < slews.front() || slew > slews.back())
    throw CeffError(where + ": input slew " + number(slew) + " ns lies outside the slew index, " +
                    number(slews.front()) + " to " + number(slews.back()) + " ns");
  if (!std::isfinite(load) || load < 0.0) throw CeffError(where + ": load " + number(load) + " pF is not valid");
  if (load > loads.back())
    throw CeffError(where + ": load " + number(load) + " pF lies above the last load index, " +
                    number(loads.back()) + " pF");
  if (load >= loads.front()) return table::interpolate(table, slew, load);

  // below the table
  std::size_t i = models::interval(slews, slew);
  double low = models::value(models::two_point(loads[0], table.at(i, 0), loads[1], table.at(i, 1), where), load);
  double high =
      models::value(models::two_point(loads[0], table.at(i + 1, 0), loads[1], table.at(i + 1, 1), where), load);
  double t = (slew - slews[i]) / (slews[i + 1] - slews[i]);
  return low + t * (high - low);
}

double sink_slew(double table_slew, double elmore_ns, double lower, double upper) {
  check_thresholds(lower, upper, "sink slew");
  if (!std::isfinite(table_slew) || table_slew < 0.0 || !std::isfinite(elmore_ns) || elmore_ns < 0.0)
    throw CeffError("sink slew: table slew " + number(table_slew) + " ns and Elmore delay " + number(elmore_ns) +
                    " ns must be finite and not negative");
  double wire = std::log((1.0 - lower) / (1.0 - upper)) * elmore_ns;
  return std::sqrt(table_slew * table_slew + wire * wire);
}

Stage stage(const RcTree &tree, const std::vector<std::string> &sinks, const table::Table &delay,
            const table::Table &slew, double input_slew, double lower, double upper) {
  std::string label = "net " + tree.net;
  std::map<std::string, double> wire = elmore(tree);
  if (sinks.empty()) throw CeffError(label + ": no sink pins");
  for (const std::string &sink : sinks)
    if (!wire.count(sink)) throw CeffError(label + ": sink " + sink + " is not a node of the net");

  Stage result;
  result.total = total_capacitance(tree);
  result.pi = pi_model(moments(tree));

  std::string slew_where = label + ", driver slew table";
  std::string delay_where = label + ", driver delay table";
  auto slew_at = [&](double load) { return table_value(slew, input_slew, load, slew_where); };
  CeffResult solved = iterate_ceff(result.pi, slew_at, lower, upper, tree.net, 30, 1e-3, delay.index_2.back());
  result.ceff = solved.ceff;
  result.steps = solved.steps;
  result.driver_delay = table_value(delay, input_slew, result.ceff, delay_where);
  result.driver_slew = table_value(slew, input_slew, result.ceff, slew_where);

  // the wire term: the fitted driver into the whole tree, against the same driver into the lumped Ceff, whose
  // 50% crossing the fit has set to the table delay there
  result.driver = fit_driver(delay, slew, input_slew, result.ceff, lower, upper, label);
  double step = std::min(result.driver_slew, result.driver.rise > 0.0 ? result.driver.rise : result.driver_slew) / 200.0;
  auto response = drive_tree(tree, result.driver, sinks, lower, upper, step);

  for (const std::string &sink : sinks) {
    StageSink entry;
    entry.node = sink;
    entry.elmore = wire.at(sink);
    const Crossings &seen = response.at(sink);
    entry.wire = seen.half - result.driver_delay;
    entry.delay = result.driver_delay + entry.wire;
    entry.slew = seen.upper - seen.lower;
    result.sinks.push_back(entry);
  }
  return result;
}

}  // namespace sm::ceff
