#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <optional>
#include <set>

#include "char/side_states.hpp"

using namespace sm::character;
using sm::table::Point;
using sm::table::Values;

namespace {

Values delays(double rise, double fall) { return {rise, fall, rise / 2, fall / 2}; }

// a table whose four corners all differ and which bends in slew, so refinement adds points
double surface(const Point &point) {
  auto [slew, load] = point;
  return 0.02 + 0.3 * slew + 4.0 * load + 2.0 * slew * load + 0.3 * std::sqrt(slew);
}

struct FakeCell {
  std::vector<std::function<Values(const Point &)>> states;
  std::multiset<std::pair<std::size_t, Point>> runs;

  StateMeasure measure() {
    return [this](const std::vector<StateRequest> &requests) {
      std::vector<std::map<Point, Values>> out;
      for (const auto &[state, points] : requests) {
        std::map<Point, Values> values;
        for (const auto &point : points) {
          runs.insert({state, point});
          values[point] = states.at(state)(point);
        }
        out.push_back(values);
      }
      return out;
    };
  }

  std::set<Point> points_of(std::size_t state) const {
    std::set<Point> out;
    for (const auto &[run_state, point] : runs)
      if (run_state == state) out.insert(point);
    return out;
  }
};

const sm::table::Grid kStart{{0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}};

std::set<Point> grid_of(const sm::table::Grid &grid) {
  std::set<Point> out;
  for (double slew : grid.slews)
    for (double load : grid.loads) out.insert({slew, load});
  return out;
}

}  // namespace

TEST_CASE("the slowest state is picked per delay, in both orders and on a tie", "[char][states]") {
  CHECK(slowest_states({{delays(1, 1), delays(2, 2)}}) == std::vector<std::size_t>{1});
  CHECK(slowest_states({{delays(2, 2), delays(1, 1)}}) == std::vector<std::size_t>{0});
  CHECK(slowest_states({{delays(2, 1), delays(1, 2)}}) == std::vector<std::size_t>{0, 1});
  CHECK(slowest_states({{delays(1, 1), delays(1, 1)}}) == std::vector<std::size_t>{0});
  CHECK(slowest_states({{delays(1, 1), delays(1, 1), delays(1, 1.0000001)}}) == std::vector<std::size_t>{0, 2});

  // a state slowest at one point of several
  CHECK(slowest_states({{delays(2, 2), delays(1, 1)}, {delays(1, 1), delays(1, 1.5)}}) ==
        std::vector<std::size_t>{0, 1});

  CHECK_THROWS(slowest_states({{}}));
}

TEST_CASE("a state slower than every chosen one is found, in both orders", "[char][states]") {
  CHECK(slower_states({{delays(1, 1), delays(1.1, 0.5)}}, {0}) == std::vector<std::size_t>{1});
  CHECK(slower_states({{delays(1.1, 0.5), delays(1, 1)}}, {1}) == std::vector<std::size_t>{0});
  CHECK(slower_states({{delays(1, 1), delays(0.5, 1.1)}}, {0}) == std::vector<std::size_t>{1});

  // a tie is not slower; just past it is
  CHECK(slower_states({{delays(1, 1), delays(1, 1)}}, {0}).empty());
  CHECK(slower_states({{delays(1, 1), delays(1 + 1e-12, 1)}}, {0}) == std::vector<std::size_t>{1});

  // against the slowest of two chosen states
  CHECK(slower_states({{delays(1, 3), delays(3, 1), delays(2, 2)}}, {0, 1}).empty());
  CHECK(slower_states({{delays(1, 3), delays(3, 1), delays(2, 3.5)}}, {0, 1}) == std::vector<std::size_t>{2});

  CHECK_THROWS(slower_states({{delays(1, 1)}}, {}));
}

TEST_CASE("a state slowest everywhere is refined alone and the others are confirmed", "[char][states]") {
  FakeCell cell;
  cell.states.push_back([](const Point &point) { return delays(surface(point) - 0.01, surface(point) - 0.02); });
  cell.states.push_back([](const Point &point) { return delays(surface(point), surface(point)); });
  cell.states.push_back([](const Point &point) { return delays(surface(point) - 0.005, surface(point) - 0.001); });

  auto out = refine_states(kStart, 3, cell.measure());
  REQUIRE(out.result.converged);
  CHECK(out.rounds == 1);
  CHECK(out.refined == std::vector<std::size_t>{1});
  CHECK(out.confirmed == std::vector<std::size_t>{0, 2});
  CHECK(out.result.grid.slews.size() > kStart.slews.size());

  // no pair runs twice, and the confirmed states stay off the added grid points
  for (const auto &run : cell.runs) CHECK(cell.runs.count(run) == 1);
  auto final_grid = grid_of(out.result.grid);
  for (const auto &point : final_grid) CHECK(cell.points_of(1).count(point) == 1);
  std::size_t added = 0;
  for (const auto &point : final_grid)
    if (!grid_of(kStart).count(point)) {
      ++added;
      CHECK(cell.points_of(0).count(point) == 0);
      CHECK(cell.points_of(2).count(point) == 0);
    }
  CHECK(added > 0);
  CHECK(cell.points_of(0).size() == cell.points_of(2).size());
  CHECK(out.sampled == 9 + 4);
  CHECK(out.confirming == (out.result.grid.slews.size() - 1) * (out.result.grid.loads.size() - 1) + 4);
}

TEST_CASE("a state slower at a single confirming point gets its full grid", "[char][states]") {
  // the first run finds a centre of the final grid that the start grid does not sample
  FakeCell probe;
  probe.states.push_back([](const Point &point) { return delays(surface(point), surface(point)); });
  probe.states.push_back([](const Point &point) { return delays(surface(point) - 0.01, surface(point) - 0.01); });
  auto first = refine_states(kStart, 2, probe.measure());
  REQUIRE(first.rounds == 1);
  const auto &grid = first.result.grid;
  std::set<Point> sampled;
  for (const auto &point : grid_of(kStart)) sampled.insert(point);
  for (std::size_t i = 0; i + 1 < kStart.slews.size(); ++i)
    for (std::size_t j = 0; j + 1 < kStart.loads.size(); ++j)
      sampled.insert({(kStart.slews[i] + kStart.slews[i + 1]) / 2, (kStart.loads[j] + kStart.loads[j + 1]) / 2});
  std::optional<Point> bump;
  for (std::size_t i = 0; i + 1 < grid.slews.size() && !bump; ++i)
    for (std::size_t j = 0; j + 1 < grid.loads.size() && !bump; ++j) {
      Point centre{(grid.slews[i] + grid.slews[i + 1]) / 2, (grid.loads[j] + grid.loads[j + 1]) / 2};
      if (!sampled.count(centre)) bump = centre;
    }
  REQUIRE(bump);

  // state 1 is slower in cell_fall there alone
  FakeCell cell;
  cell.states.push_back([](const Point &point) { return delays(surface(point), surface(point)); });
  cell.states.push_back([&](const Point &point) {
    double fall = point == *bump ? surface(point) + 0.0001 : surface(point) - 0.01;
    return delays(surface(point) - 0.01, fall);
  });
  auto out = refine_states(kStart, 2, cell.measure());
  CHECK(out.rounds == 2);
  CHECK(out.refined == std::vector<std::size_t>{0, 1});
  CHECK(out.confirmed.empty());
  for (const auto &point : grid_of(out.result.grid)) CHECK(cell.points_of(1).count(point) == 1);
  for (const auto &run : cell.runs) CHECK(cell.runs.count(run) == 1);
}

TEST_CASE("states slowest at different sampled points are refined together", "[char][states]") {
  FakeCell cell;
  cell.states.push_back([](const Point &point) { return delays(surface(point), surface(point)); });
  cell.states.push_back([](const Point &point) {
    double rise = point.first > 0.5 ? surface(point) + 0.01 : surface(point) - 0.01;
    return delays(rise, surface(point) - 0.01);
  });
  auto out = refine_states(kStart, 2, cell.measure());
  CHECK(out.rounds == 1);
  CHECK(out.refined == std::vector<std::size_t>{0, 1});
  for (double slew : out.result.grid.slews)
    for (double load : out.result.grid.loads) {
      Point point{slew, load};
      auto index = [&](const std::vector<double> &axis, double x) {
        return static_cast<std::size_t>(std::find(axis.begin(), axis.end(), x) - axis.begin());
      };
      auto i = index(out.result.grid.slews, slew), j = index(out.result.grid.loads, load);
      double expected_rise = std::max(cell.states[0](point)[0], cell.states[1](point)[0]);
      CHECK(out.result.tables[sm::table::CellRise].at(i, j) == expected_rise);
    }
}

TEST_CASE("a run that returns too few states fails", "[char][states]") {
  StateMeasure broken = [](const std::vector<StateRequest> &) { return std::vector<std::map<Point, Values>>{}; };
  CHECK_THROWS_WITH(refine_states(kStart, 2, broken), Catch::Matchers::ContainsSubstring("count of states"));
  CHECK_THROWS(refine_states(kStart, 0, broken));
}
