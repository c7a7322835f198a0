#include "table/table.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <sstream>

namespace sm::table {

namespace {

std::string format_point(const Point &point) {
  std::ostringstream text;
  text.precision(9);
  text << "(slew " << point.first << " ns, load " << point.second << " pF)";
  return text.str();
}

void check_axis(const std::vector<double> &axis, const std::string &name, std::size_t least) {
  if (axis.size() < least)
    throw TableError(name + " has " + std::to_string(axis.size()) + " points, at least " +
                     std::to_string(least) + " are needed");
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i])) throw TableError(name + " holds a value that is not finite");
    if (i > 0 && !(axis[i] > axis[i - 1])) throw TableError(name + " is not strictly increasing");
  }
}

// interval of the axis that holds x, or the outer one beyond either end
std::size_t find_interval(const std::vector<double> &axis, double x) {
  auto above = std::upper_bound(axis.begin(), axis.end(), x);
  std::size_t upper = static_cast<std::size_t>(above - axis.begin());
  if (upper == 0) return 0;
  return std::min(upper - 1, axis.size() - 2);
}

double ratio(double error, double bound) {
  if (bound > 0.0) return error / bound;
  return error > 0.0 ? std::numeric_limits<double>::infinity() : 0.0;
}

class Refiner {
 public:
  Refiner(const Evaluator &evaluate, const RefineOptions &options)
      : evaluate_(evaluate), options_(options) {}

  RefineResult run(const Grid &start) {
    Grid grid = start;

    for (int pass = 1;; ++pass) {
      std::vector<Point> wanted;
      for (double slew : grid.slews)
        for (double load : grid.loads) wanted.emplace_back(slew, load);
      for (std::size_t i = 0; i + 1 < grid.slews.size(); ++i)
        for (std::size_t j = 0; j + 1 < grid.loads.size(); ++j) wanted.push_back(centre(grid, i, j));
      simulate(wanted);

      // compare every centre
      Residual residual;
      bool first = true;
      std::vector<std::pair<std::size_t, std::size_t>> missing;
      for (std::size_t i = 0; i + 1 < grid.slews.size(); ++i) {
        for (std::size_t j = 0; j + 1 < grid.loads.size(); ++j) {
          Point middle = centre(grid, i, j);
          const Values &simulated = known_.at(middle);
          bool misses = false;
          for (int figure = 0; figure < 4; ++figure) {
            if (!options_.figures[figure]) continue;
            double bilinear = (value(grid.slews[i], grid.loads[j], figure) +
                               value(grid.slews[i], grid.loads[j + 1], figure) +
                               value(grid.slews[i + 1], grid.loads[j], figure) +
                               value(grid.slews[i + 1], grid.loads[j + 1], figure)) /
                              4.0;
            double error = std::abs(simulated[figure] - bilinear);
            double bound = centre_bound(options_, simulated[figure]);
            if (error > bound) misses = true;

            // the residual is the centre that misses its bound by most
            if (first || error * residual.bound > residual.error * bound) {
              first = false;
              residual.error = error;
              residual.bound = bound;
              residual.figure = kFigureNames[figure];
              residual.at = middle;
              residual.simulated = simulated[figure];
              residual.bilinear = bilinear;
              if (simulated[figure] != 0.0)
                residual.relative = error / std::abs(simulated[figure]);
              else
                residual.relative = error > 0.0 ? std::numeric_limits<double>::infinity() : 0.0;
            }
          }
          if (misses) missing.emplace_back(i, j);
        }
      }

      if (missing.empty() || pass == options_.max_passes)
        return finish(grid, residual, pass, missing.empty());

      // edge midpoints of the missing cells
      std::vector<Point> edges;
      for (const auto &[i, j] : missing) {
        double slew_middle = (grid.slews[i] + grid.slews[i + 1]) / 2.0;
        double load_middle = (grid.loads[j] + grid.loads[j + 1]) / 2.0;
        edges.emplace_back(slew_middle, grid.loads[j]);
        edges.emplace_back(slew_middle, grid.loads[j + 1]);
        edges.emplace_back(grid.slews[i], load_middle);
        edges.emplace_back(grid.slews[i + 1], load_middle);
      }
      simulate(edges);

      // pick an axis for each missing cell
      std::set<double> new_slews;
      std::set<double> new_loads;
      for (const auto &[i, j] : missing) {
        double slew_lo = grid.slews[i];
        double slew_hi = grid.slews[i + 1];
        double load_lo = grid.loads[j];
        double load_hi = grid.loads[j + 1];
        double slew_middle = (slew_lo + slew_hi) / 2.0;
        double load_middle = (load_lo + load_hi) / 2.0;
        if (!(slew_lo < slew_middle && slew_middle < slew_hi && load_lo < load_middle &&
              load_middle < load_hi))
          throw TableError("grid cell at " + format_point({slew_lo, load_lo}) +
                           " is too narrow to split");

        double slew_miss = std::max(edge_miss({slew_middle, load_lo}, {slew_lo, load_lo}, {slew_hi, load_lo}),
                                    edge_miss({slew_middle, load_hi}, {slew_lo, load_hi}, {slew_hi, load_hi}));
        double load_miss = std::max(edge_miss({slew_lo, load_middle}, {slew_lo, load_lo}, {slew_lo, load_hi}),
                                    edge_miss({slew_hi, load_middle}, {slew_hi, load_lo}, {slew_hi, load_hi}));
        // where exactly one axis's edge midpoints miss, that axis is split; where both or
        // neither do, the edges do not explain the miss alone, so both are split
        bool slew_alone = slew_miss > 1.0 && !(load_miss > 1.0);
        bool load_alone = load_miss > 1.0 && !(slew_miss > 1.0);
        if (!load_alone) new_slews.insert(slew_middle);
        if (!slew_alone) new_loads.insert(load_middle);
      }

      // insert the chosen midpoints
      grid.slews.insert(grid.slews.end(), new_slews.begin(), new_slews.end());
      grid.loads.insert(grid.loads.end(), new_loads.begin(), new_loads.end());
      std::sort(grid.slews.begin(), grid.slews.end());
      std::sort(grid.loads.begin(), grid.loads.end());
    }
  }

 private:
  const Evaluator &evaluate_;
  const RefineOptions &options_;
  std::map<Point, Values> known_;

  static Point centre(const Grid &grid, std::size_t i, std::size_t j) {
    return {(grid.slews[i] + grid.slews[i + 1]) / 2.0, (grid.loads[j] + grid.loads[j + 1]) / 2.0};
  }

  double value(double slew, double load, int figure) const { return known_.at({slew, load})[figure]; }

  // runs the points not yet known; the evaluator must return every one of them
  void simulate(const std::vector<Point> &points) {
    std::vector<Point> batch;
    std::set<Point> seen;
    for (const auto &point : points)
      if (!known_.count(point) && seen.insert(point).second) batch.push_back(point);
    if (batch.empty()) return;

    std::map<Point, Values> results = evaluate_(batch);
    for (const auto &point : batch) {
      auto found = results.find(point);
      if (found == results.end())
        throw TableError("evaluator returned no values at " + format_point(point));
      for (int figure = 0; figure < 4; ++figure)
        if (!std::isfinite(found->second[figure]))
          throw TableError(std::string("evaluator returned a value of ") + kFigureNames[figure] +
                           " that is not finite at " + format_point(point));
      known_[point] = found->second;
    }
  }

  // worst error over bound of a midpoint against linear interpolation along its edge
  double edge_miss(const Point &middle, const Point &low, const Point &high) const {
    double worst = 0.0;
    for (int figure = 0; figure < 4; ++figure) {
      if (!options_.figures[figure]) continue;
      double simulated = known_.at(middle)[figure];
      double linear = (known_.at(low)[figure] + known_.at(high)[figure]) / 2.0;
      worst = std::max(worst, ratio(std::abs(simulated - linear), centre_bound(options_, simulated)));
    }
    return worst;
  }

  RefineResult finish(const Grid &grid, const Residual &residual, int pass, bool converged) const {
    RefineResult result;
    result.grid = grid;
    result.residual = residual;
    result.passes = pass;
    result.points_simulated = static_cast<int>(known_.size());
    result.converged = converged;

    for (int figure = 0; figure < 4; ++figure) {
      Table &table = result.tables[figure];
      table.index_1 = grid.slews;
      table.index_2 = grid.loads;
      for (double slew : grid.slews)
        for (double load : grid.loads) table.values.push_back(value(slew, load, figure));
    }
    return result;
  }
};

}  // namespace

double interpolate(const Table &table, double slew, double load) {
  check_axis(table.index_1, "index_1", 1);
  check_axis(table.index_2, "index_2", 1);
  if (table.values.size() != table.index_1.size() * table.index_2.size())
    throw TableError("table holds " + std::to_string(table.values.size()) + " values for a " +
                     std::to_string(table.index_1.size()) + " by " +
                     std::to_string(table.index_2.size()) + " index");
  if (!std::isfinite(slew) || !std::isfinite(load))
    throw TableError("interpolation point is not finite");

  // an axis of one point is constant along it
  std::size_t i = 0;
  std::size_t i_next = 0;
  double t = 0.0;
  if (table.index_1.size() > 1) {
    i = find_interval(table.index_1, slew);
    i_next = i + 1;
    t = (slew - table.index_1[i]) / (table.index_1[i_next] - table.index_1[i]);
  }
  std::size_t j = 0;
  std::size_t j_next = 0;
  double u = 0.0;
  if (table.index_2.size() > 1) {
    j = find_interval(table.index_2, load);
    j_next = j + 1;
    u = (load - table.index_2[j]) / (table.index_2[j_next] - table.index_2[j]);
  }

  return (1.0 - t) * (1.0 - u) * table.at(i, j) + (1.0 - t) * u * table.at(i, j_next) +
         t * (1.0 - u) * table.at(i_next, j) + t * u * table.at(i_next, j_next);
}

double centre_bound(const RefineOptions &options, double value) {
  return std::max(options.relative_bound * std::abs(value), options.absolute_bound);
}

RefineResult refine(const Grid &start, const Evaluator &evaluate, const RefineOptions &options) {
  check_axis(start.slews, "start grid slews", 2);
  check_axis(start.loads, "start grid loads", 2);
  if (options.max_passes < 1) throw TableError("max_passes must be at least 1");
  if (!(options.relative_bound >= 0.0) || !std::isfinite(options.relative_bound))
    throw TableError("relative_bound must be finite and not negative");
  if (!(options.absolute_bound >= 0.0) || !std::isfinite(options.absolute_bound))
    throw TableError("absolute_bound must be finite and not negative");
  if (!evaluate) throw TableError("refine needs an evaluator");

  return Refiner(evaluate, options).run(start);
}

Values largest(const std::vector<Values> &states) {
  if (states.empty()) throw TableError("largest needs at least one side state");
  for (const auto &state : states)
    for (double figure : state)
      if (!std::isfinite(figure)) throw TableError("side state value is not finite");

  Values result = states.front();
  for (const auto &state : states)
    for (std::size_t figure = 0; figure < result.size(); ++figure) result[figure] = std::max(result[figure], state[figure]);
  return result;
}

}  // namespace sm::table
