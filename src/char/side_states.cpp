#include "char/side_states.hpp"

#include <algorithm>
#include <array>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>

namespace sm::character {

using table::Point;
using table::Values;

namespace {

void check_points(const std::vector<StateValues> &points) {
  for (const auto &point : points)
    if (point.empty()) throw std::invalid_argument("a point holds no side state");
}

class StateStore {
 public:
  StateStore(std::size_t states, const StateMeasure &measure) : states_(states), measure_(measure) {}

  // runs the pairs not yet known
  void need(const std::vector<std::size_t> &states, const std::vector<Point> &points) {
    std::vector<StateRequest> requests;
    for (auto state : states) {
      std::vector<Point> missing;
      std::set<Point> seen;
      for (const auto &point : points)
        if (!known(state, point) && seen.insert(point).second) missing.push_back(point);
      if (!missing.empty()) requests.emplace_back(state, missing);
    }
    if (requests.empty()) return;

    auto results = measure_(requests);
    if (results.size() != requests.size()) throw std::runtime_error("the side-state run returned another count of states");
    for (std::size_t k = 0; k < requests.size(); ++k)
      for (const auto &point : requests[k].second) {
        auto found = results[k].find(point);
        if (found == results[k].end())
          throw std::runtime_error("the side-state run returned no values of state " +
                                   std::to_string(requests[k].first) + " at a point");
        slot(point)[requests[k].first] = found->second;
      }
  }

  StateValues at(const std::vector<std::size_t> &states, const Point &point) const {
    StateValues out;
    for (auto state : states) out.push_back(*values_.at(point).at(state));
    return out;
  }

 private:
  std::size_t states_;
  const StateMeasure &measure_;
  std::map<Point, std::vector<std::optional<Values>>> values_;

  bool known(std::size_t state, const Point &point) const {
    auto found = values_.find(point);
    return found != values_.end() && found->second[state].has_value();
  }

  std::vector<std::optional<Values>> &slot(const Point &point) {
    auto &values = values_[point];
    values.resize(states_);
    return values;
  }
};

std::vector<Point> grid_points(const table::Grid &grid) {
  std::vector<Point> points;
  for (double slew : grid.slews)
    for (double load : grid.loads) points.emplace_back(slew, load);
  return points;
}

std::vector<Point> centres(const table::Grid &grid) {
  std::vector<Point> points;
  for (std::size_t i = 0; i + 1 < grid.slews.size(); ++i)
    for (std::size_t j = 0; j + 1 < grid.loads.size(); ++j)
      points.emplace_back((grid.slews[i] + grid.slews[i + 1]) / 2, (grid.loads[j] + grid.loads[j + 1]) / 2);
  return points;
}

}  // namespace

std::vector<std::size_t> greatest_states(const std::vector<StateValues> &points, const std::array<bool, 4> &figures) {
  check_points(points);
  std::set<std::size_t> chosen;
  for (const auto &point : points)
    for (std::size_t figure = 0; figure < 4; ++figure) {
      if (!figures[figure]) continue;
      std::size_t best = 0;
      for (std::size_t state = 1; state < point.size(); ++state)
        if (point[state][figure] > point[best][figure]) best = state;
      chosen.insert(best);
    }
  return {chosen.begin(), chosen.end()};
}

std::vector<std::size_t> exceeding_states(const std::vector<StateValues> &points,
                                          const std::vector<std::size_t> &chosen, const std::array<bool, 4> &figures) {
  check_points(points);
  if (chosen.empty()) throw std::invalid_argument("no side state is chosen");
  std::set<std::size_t> exceeding;
  for (const auto &point : points)
    for (std::size_t figure = 0; figure < 4; ++figure) {
      if (!figures[figure]) continue;
      double table_value = point.at(chosen.front())[figure];
      for (auto state : chosen) table_value = std::max(table_value, point.at(state)[figure]);
      for (std::size_t state = 0; state < point.size(); ++state)
        if (std::find(chosen.begin(), chosen.end(), state) == chosen.end() && point[state][figure] > table_value)
          exceeding.insert(state);
    }
  return {exceeding.begin(), exceeding.end()};
}

std::array<SlewExcess, 2> slew_excess(const std::vector<StateValues> &points, const std::vector<Point> &where) {
  check_points(points);
  if (points.size() != where.size()) throw std::invalid_argument("slew_excess needs one place for each point");
  std::array<SlewExcess, 2> out;
  const std::array<std::pair<int, int>, 2> edges = {std::pair{table::CellRise, table::RiseTransition},
                                                    std::pair{table::CellFall, table::FallTransition}};
  for (std::size_t edge = 0; edge < edges.size(); ++edge) {
    auto [delay, slew] = edges[edge];
    bool first = true;
    for (std::size_t k = 0; k < points.size(); ++k) {
      const auto &point = points[k];
      std::size_t slowest = 0;
      for (std::size_t state = 1; state < point.size(); ++state)
        if (point[state][delay] > point[slowest][delay]) slowest = state;
      double top = point[slowest][slew];
      for (const auto &values : point) top = std::max(top, values[slew]);
      double excess = top - point[slowest][slew];
      if (first || excess > out[edge].excess) {
        first = false;
        out[edge].excess = excess;
        out[edge].relative = point[slowest][slew] != 0 ? excess / point[slowest][slew] : 0;
        out[edge].at = where[k];
      }
    }
  }
  return out;
}

StateRefinement refine_states(const table::Grid &start, std::size_t states, const StateMeasure &measure,
                              const table::RefineOptions &options) {
  if (states == 0) throw std::invalid_argument("an arc without side states cannot be refined");
  StateStore store(states, measure);
  std::vector<std::size_t> every(states);
  for (std::size_t state = 0; state < states; ++state) every[state] = state;

  // every state on the start grid
  auto sampled = grid_points(start);
  for (const auto &point : centres(start)) sampled.push_back(point);
  store.need(every, sampled);
  std::vector<StateValues> at_sampled;
  for (const auto &point : sampled) at_sampled.push_back(store.at(every, point));

  StateRefinement out;
  out.sampled = sampled.size();
  out.refined = greatest_states(at_sampled, options.figures);

  while (true) {
    ++out.rounds;
    out.result = table::refine(
        start,
        [&](const std::vector<Point> &points) {
          store.need(out.refined, points);
          std::map<Point, Values> values;
          for (const auto &point : points) values[point] = table::largest(store.at(out.refined, point));
          return values;
        },
        options);

    out.confirmed.clear();
    for (auto state : every)
      if (std::find(out.refined.begin(), out.refined.end(), state) == out.refined.end())
        out.confirmed.push_back(state);
    if (out.confirmed.empty() || !out.result.converged) break;

    // the others at the final grid's centres and corners
    const auto &grid = out.result.grid;
    auto confirming = centres(grid);
    for (double slew : {grid.slews.front(), grid.slews.back()})
      for (double load : {grid.loads.front(), grid.loads.back()}) confirming.emplace_back(slew, load);
    out.confirming = confirming.size();
    store.need(out.confirmed, confirming);
    std::vector<StateValues> at_confirming;
    for (const auto &point : confirming) at_confirming.push_back(store.at(every, point));
    auto exceeding = exceeding_states(at_confirming, out.refined, options.figures);
    if (exceeding.empty()) break;

    std::set<std::size_t> joined(out.refined.begin(), out.refined.end());
    joined.insert(exceeding.begin(), exceeding.end());
    out.refined.assign(joined.begin(), joined.end());
  }

  return out;
}

}  // namespace sm::character
