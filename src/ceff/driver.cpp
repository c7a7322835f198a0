#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "ceff/ceff.hpp"
#include "ceff/number.hpp"

namespace sm::ceff {

namespace {

// every run and search stops on a count
constexpr long kMaxSteps = 5000000;
constexpr int kBisections = 60;
constexpr int kDoublings = 40;

double current(const DriverModel &model, double t, double v) {
  double on = t < model.start ? 0.0 : model.rise <= 0.0 || t >= model.start + model.rise ? 1.0 : (t - model.start) / model.rise;
  return model.imax * driver_shape(model.knee, v) * on;
}

// the v that solves v = base + gain * (held + I(t, v)) / 2; the right side falls as v rises
double implicit_step(const DriverModel &model, double t, double base, double gain, double held) {
  double low = std::min(base, 0.0) - 1.0, high = std::max(base, 1.0) + 1.0 + gain * model.imax;
  for (int i = 0; i < kBisections; ++i) {
    double middle = 0.5 * (low + high);
    if (base + gain * 0.5 * (held + current(model, t, middle)) > middle)
      low = middle;
    else
      high = middle;
  }
  return 0.5 * (low + high);
}

void record(double t, double step, double before, double after, double level, double &at, bool &seen) {
  if (seen || !(after >= level)) return;
  at = after == before ? t : t - step + step * (level - before) / (after - before);
  seen = true;
}

struct Seen {
  Crossings at;
  bool lower = false, half = false, upper = false;
  bool done() const { return upper; }
  void update(double t, double step, double before, double after, double low, double high) {
    record(t, step, before, after, low, at.lower, lower);
    record(t, step, before, after, 0.5, at.half, half);
    record(t, step, before, after, high, at.upper, upper);
  }
};

double slope(const table::Table &table, double slew, double low, double high, const std::string &where) {
  return (table_value(table, slew, high, where) - table_value(table, slew, low, where)) / (high - low);
}

}  // namespace

double driver_shape(double knee, double v) {
  if (v <= knee) return 1.0;
  if (v >= 1.0) return 0.0;
  double y = (1.0 - v) / (1.0 - knee);
  return y * (2.0 - y);
}

double shape_integral(double knee, double v) {
  if (!(v < 1.0)) throw CeffError("driver shape: the level " + number(v) + " is not below the rail");
  if (v <= knee) return v;

  // dv = -(1 - knee) dy over y (2 - y)
  double y = (1.0 - v) / (1.0 - knee);
  return knee + 0.5 * (1.0 - knee) * std::log((2.0 - y) / y);
}

DriverModel fit_driver(const table::Table &delay, const table::Table &slew, double input_slew, double load,
                       double lower, double upper, const std::string &where) {
  std::string label = where + ": driver model";
  if (!(lower > 0.0) || !(upper > lower) || !(upper < 1.0))
    throw CeffError(label + ": slew thresholds " + number(lower) + " and " + number(upper) + " are not valid");
  if (delay.index_2.size() < 2 || slew.index_2.size() < 2 || delay.index_1.empty())
    throw CeffError(label + ": the tables need two load indices");
  if (!std::isfinite(load) || !(load > 0.0)) throw CeffError(label + ": load " + number(load) + " pF is not positive");

  // the output stage's shape from the heaviest loads of the fastest input; the slower inputs only move start and rise
  const auto &loads = delay.index_2;
  double heavy = loads.back(), next = loads[loads.size() - 2], fastest = delay.index_1.front();
  double delay_slope = slope(delay, fastest, next, heavy, where + ", driver delay table");
  double slew_slope = slope(slew, fastest, next, heavy, where + ", driver slew table");
  if (!(delay_slope > 0.0) || !(slew_slope > 0.0))
    throw CeffError(label + ": the delay and slew slopes " + number(delay_slope) + " and " + number(slew_slope) +
                    " ns/pF at the last loads are not positive");
  auto ratio_of = [&](double knee) {
    return (shape_integral(knee, upper) - shape_integral(knee, lower)) / shape_integral(knee, 0.5);
  };
  double ratio = slew_slope / delay_slope, steepest = ratio_of(0.0), flattest = ratio_of(upper);
  if (!(ratio >= flattest && ratio <= steepest))
    throw CeffError(label + ": the slew to delay slope ratio " + number(ratio) + " at the last loads lies outside " +
                    number(flattest) + " to " + number(steepest));
  DriverModel model;
  double low = 0.0, high = upper;
  for (int i = 0; i < kBisections; ++i) {
    double middle = 0.5 * (low + high);
    if (ratio_of(middle) > ratio)
      low = middle;
    else
      high = middle;
  }
  model.knee = 0.5 * (low + high);
  model.imax = shape_integral(model.knee, 0.5) / delay_slope;

  // rise from the table slew at the load, then start from its delay
  double target_delay = table_value(delay, input_slew, load, where + ", driver delay table");
  double target_slew = table_value(slew, input_slew, load, where + ", driver slew table");
  double step = target_slew / 400.0;
  auto slew_with = [&](double rise) {
    DriverModel trial = model;
    trial.rise = rise;
    Crossings seen = drive_lumped(trial, load, lower, upper, step, where);
    return seen.upper - seen.lower;
  };
  if (slew_with(0.0) > target_slew * (1.0 + 1e-3))
    throw CeffError(label + ": the table slew " + number(target_slew) + " ns at " + number(load) +
                    " pF lies below the model's fastest, " + number(slew_with(0.0)) + " ns");
  double slow = target_slew / (upper - lower);
  int doublings = 0;
  while (slew_with(slow) < target_slew) {
    if (++doublings > kDoublings) throw CeffError(label + ": no rise time gives the table slew " + number(target_slew) + " ns");
    slow *= 2.0;
  }
  double fast = 0.0;
  for (int i = 0; i < kBisections; ++i) {
    double middle = 0.5 * (fast + slow);
    if (slew_with(middle) < target_slew)
      fast = middle;
    else
      slow = middle;
  }
  model.rise = 0.5 * (fast + slow);
  Crossings fitted = drive_lumped(model, load, lower, upper, step, where);
  if (std::abs(fitted.upper - fitted.lower - target_slew) > 1e-3 * target_slew)
    throw CeffError(label + ": the fitted slew " + number(fitted.upper - fitted.lower) + " ns misses the table's " +
                    number(target_slew) + " ns");
  model.start = target_delay - fitted.half;
  return model;
}

Crossings drive_lumped(const DriverModel &model, double load, double lower, double upper, double step,
                       const std::string &where) {
  if (!(step > 0.0) || !std::isfinite(step)) throw CeffError(where + ": the lumped run's step " + number(step) + " ns is not positive");
  if (!(load > 0.0)) throw CeffError(where + ": the lumped load " + number(load) + " pF is not positive");
  double t = model.start, v = 0.0;
  Seen seen;
  for (long n = 0; n < kMaxSteps && !seen.done(); ++n) {
    double held = current(model, t, v);
    double after = implicit_step(model, t + step, v, step / load, held);
    t += step;
    seen.update(t, step, v, after, lower, upper);
    v = after;
  }
  if (!seen.done()) throw CeffError(where + ": the driver into " + number(load) + " pF does not reach the upper threshold within " + std::to_string(kMaxSteps) + " steps");
  return seen.at;
}

std::map<std::string, Crossings> drive_tree(const RcTree &tree, const DriverModel &model,
                                            const std::vector<std::string> &nodes, double lower, double upper,
                                            double step) {
  std::string label = "net " + tree.net;
  if (!(step > 0.0) || !std::isfinite(step)) throw CeffError(label + ": the tree run's step " + number(step) + " ns is not positive");
  total_capacitance(tree);

  // nodes joined by a resistor of zero are one node
  std::map<std::string, std::string> joined;
  for (const auto &entry : tree.capacitance) joined[entry.first] = entry.first;
  std::function<std::string(const std::string &)> find = [&](const std::string &node) {
    return joined[node] == node ? node : joined[node] = find(joined[node]);
  };
  for (const auto &[from, to, resistance] : tree.resistors)
    if (resistance == 0.0) joined[find(from)] = find(to);
  std::map<std::string, int> index;
  std::vector<double> capacitance;
  for (const auto &entry : tree.capacitance) {
    std::string head = find(entry.first);
    if (!index.count(head)) {
      index[head] = static_cast<int>(capacitance.size());
      capacitance.push_back(0.0);
    }
    capacitance[index[head]] += entry.second;
  }
  for (const auto &[node, k] : index)
    if (!(capacitance[k] > 0.0)) throw CeffError(label + ": node " + node + " has no capacitance to ground");
  for (const auto &node : nodes)
    if (!tree.capacitance.count(node)) throw CeffError(label + ": node " + node + " is not in the net");

  // the tree's modes: C^-1/2 G C^-1/2 is symmetric
  int size = static_cast<int>(capacitance.size());
  Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(size, size);
  for (const auto &[from, to, resistance] : tree.resistors) {
    if (resistance == 0.0) continue;
    int a = index.at(find(from)), b = index.at(find(to));
    conductance(a, a) += 1.0 / resistance;
    conductance(b, b) += 1.0 / resistance;
    conductance(a, b) -= 1.0 / resistance;
    conductance(b, a) -= 1.0 / resistance;
  }
  Eigen::VectorXd scale(size);
  for (int k = 0; k < size; ++k) scale(k) = 1.0 / std::sqrt(capacitance[k]);
  Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> modes(scale.asDiagonal() * conductance * scale.asDiagonal());
  if (modes.info() != Eigen::Success) throw CeffError(label + ": the modes of the tree could not be found");
  Eigen::VectorXd rate = modes.eigenvalues().cwiseMax(0.0);
  const Eigen::MatrixXd &shape = modes.eigenvectors();

  // a current held over one step adds gain times it to each mode
  int root = index.at(find(tree.root));
  Eigen::VectorXd input = shape.row(root).transpose() * scale(root);
  Eigen::VectorXd decay(size), gain(size);
  for (int k = 0; k < size; ++k) {
    decay(k) = std::exp(-rate(k) * step);
    gain(k) = rate(k) * step < 1e-12 ? step : -std::expm1(-rate(k) * step) / rate(k);
  }
  Eigen::VectorXd kick = input.cwiseProduct(gain);
  std::vector<int> probe;
  std::vector<Eigen::VectorXd> view;
  for (const auto &node : nodes) {
    int k = index.at(find(node));
    probe.push_back(k);
    view.push_back(shape.row(k).transpose() * scale(k));
  }
  Eigen::VectorXd root_view = shape.row(root).transpose() * scale(root);
  double root_gain = root_view.dot(kick);

  Eigen::VectorXd state = Eigen::VectorXd::Zero(size);
  std::vector<Seen> seen(nodes.size());
  std::vector<double> level(nodes.size(), 0.0);
  double t = model.start, at_root = 0.0;
  auto all_done = [&]() { return std::all_of(seen.begin(), seen.end(), [](const Seen &s) { return s.done(); }); };
  long n = 0;
  for (; n < kMaxSteps && !all_done(); ++n) {
    double held = current(model, t, at_root);
    state = state.cwiseProduct(decay);
    double next_root = implicit_step(model, t + step, root_view.dot(state), root_gain, held);
    double flow = 0.5 * (held + current(model, t + step, next_root));
    state += kick * flow;
    t += step;
    at_root = root_view.dot(state);
    for (std::size_t k = 0; k < nodes.size(); ++k) {
      double after = view[k].dot(state);
      seen[k].update(t, step, level[k], after, lower, upper);
      level[k] = after;
    }
  }
  if (!all_done())
    for (std::size_t k = 0; k < nodes.size(); ++k)
      if (!seen[k].done())
        throw CeffError(label + ": sink " + nodes[k] + " does not reach the upper threshold within " +
                        std::to_string(kMaxSteps) + " steps of " + number(step) + " ns");

  std::map<std::string, Crossings> result;
  for (std::size_t k = 0; k < nodes.size(); ++k) result[nodes[k]] = seen[k].at;
  return result;
}

}  // namespace sm::ceff
