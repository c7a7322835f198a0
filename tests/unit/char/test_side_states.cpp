#include <catch2/catch_approx.hpp>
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
using Catch::Approx;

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

TEST_CASE("the state greatest in a figure is picked, in both orders and on a tie", "[char][states]") {
  CHECK(greatest_states({{delays(1, 1), delays(2, 2)}}) == std::vector<std::size_t>{1});
  CHECK(greatest_states({{delays(2, 2), delays(1, 1)}}) == std::vector<std::size_t>{0});
  CHECK(greatest_states({{delays(2, 1), delays(1, 2)}}) == std::vector<std::size_t>{0, 1});
  CHECK(greatest_states({{delays(1, 1), delays(1, 1)}}) == std::vector<std::size_t>{0});
  CHECK(greatest_states({{delays(1, 1), delays(1, 1), delays(1, 1.0000001)}}) == std::vector<std::size_t>{0, 2});

  // a state slowest at one point of several
  CHECK(greatest_states({{delays(2, 2), delays(1, 1)}, {delays(1, 1), delays(1, 1.5)}}) ==
        std::vector<std::size_t>{0, 1});

  // a state greatest only in a slew
  CHECK(greatest_states({{{1.0, 1.0, 0.5, 0.5}, {0.9, 0.9, 0.6, 0.4}}}) == std::vector<std::size_t>{0, 1});
  CHECK(greatest_states({{{0.9, 0.9, 0.6, 0.4}, {1.0, 1.0, 0.5, 0.5}}}) == std::vector<std::size_t>{0, 1});

  CHECK_THROWS(greatest_states({{}}));
}

TEST_CASE("a state that exceeds every chosen one in a figure is found, in both orders", "[char][states]") {
  CHECK(exceeding_states({{delays(1, 1), delays(1.1, 0.5)}}, {0}) == std::vector<std::size_t>{1});
  CHECK(exceeding_states({{delays(1.1, 0.5), delays(1, 1)}}, {1}) == std::vector<std::size_t>{0});
  CHECK(exceeding_states({{delays(1, 1), delays(0.5, 1.1)}}, {0}) == std::vector<std::size_t>{1});

  // a tie is not slower; just past it is
  CHECK(exceeding_states({{delays(1, 1), delays(1, 1)}}, {0}).empty());
  CHECK(exceeding_states({{delays(1, 1), delays(1 + 1e-12, 1)}}, {0}) == std::vector<std::size_t>{1});

  // against the slowest of two chosen states
  CHECK(exceeding_states({{delays(1, 3), delays(3, 1), delays(2, 2)}}, {0, 1}).empty());
  CHECK(exceeding_states({{delays(1, 3), delays(3, 1), delays(2, 3.5)}}, {0, 1}) == std::vector<std::size_t>{2});

  // in a slew alone
  CHECK(exceeding_states({{{1.0, 1.0, 0.5, 0.5}, {0.9, 0.9, 0.5, 0.50001}}}, {0}) == std::vector<std::size_t>{1});
  CHECK(exceeding_states({{{1.0, 1.0, 0.5, 0.5}, {0.9, 0.9, 0.5, 0.5}}}, {0}).empty());

  CHECK_THROWS(exceeding_states({{delays(1, 1)}}, {}));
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

TEST_CASE("each table is the largest of its figure over the refined states, with crossing delays and slews",
          "[char][states]") {
  // state 1 is slower in cell_rise at large slews, but its rise_transition is the smaller there
  FakeCell cell;
  cell.states.push_back([](const Point &point) { return delays(surface(point), surface(point)); });
  cell.states.push_back([](const Point &point) {
    bool large = point.first > 0.5;
    Values values = delays(large ? surface(point) + 0.01 : surface(point) - 0.01, surface(point) - 0.01);
    values[sm::table::RiseTransition] = large ? surface(point) / 2 - 0.004 : surface(point) / 2 + 0.004;
    return values;
  });
  auto out = refine_states(kStart, 2, cell.measure());
  CHECK(out.rounds == 1);
  CHECK(out.refined == std::vector<std::size_t>{0, 1});
  const auto &grid = out.result.grid;
  for (std::size_t i = 0; i < grid.slews.size(); ++i)
    for (std::size_t j = 0; j < grid.loads.size(); ++j) {
      Point point{grid.slews[i], grid.loads[j]};
      for (int figure = 0; figure < 4; ++figure) {
        INFO("figure " << figure << " at " << point.first << ", " << point.second);
        CHECK(out.result.tables[figure].at(i, j) ==
              std::max(cell.states[0](point)[figure], cell.states[1](point)[figure]));
      }
    }
}

TEST_CASE("the largest of two crossing planes meets the bound within four passes", "[char][states]") {
  // each state is exact under bilinear interpolation; their largest has a kink where they cross
  FakeCell cell;
  cell.states.push_back([](const Point &point) {
    double value = 0.1 + 0.2 * point.first + 3.0 * point.second;
    return Values{value, value, value, value};
  });
  cell.states.push_back([](const Point &point) {
    double value = 0.16 + 0.05 * point.first + 3.0 * point.second;
    return Values{value, value, value, value};
  });
  auto out = refine_states(kStart, 2, cell.measure());
  CHECK(out.result.converged);
  CHECK(out.result.passes <= 4);
  CHECK(out.refined == std::vector<std::size_t>{0, 1});
}

TEST_CASE("the slew excess is the largest slew over the slowest state's, per edge", "[char][states]") {
  // at the first point state 0 is slower in cell_rise and state 1 has the larger rise_transition
  std::vector<StateValues> points = {{{1.0, 1.0, 0.10, 0.20}, {0.9, 1.1, 0.13, 0.21}},
                                     {{1.0, 1.0, 0.10, 0.20}, {1.1, 0.9, 0.11, 0.30}}};
  std::vector<Point> where = {{0.1, 0.01}, {0.2, 0.02}};
  auto excess = slew_excess(points, where);
  CHECK(excess[0].excess == Approx(0.03));
  CHECK(excess[0].relative == Approx(0.3));
  CHECK(excess[0].at == Point{0.1, 0.01});
  CHECK(excess[1].excess == Approx(0.10));
  CHECK(excess[1].relative == Approx(0.5));
  CHECK(excess[1].at == Point{0.2, 0.02});

  // the other order of the states
  std::vector<StateValues> swapped;
  for (const auto &point : points) swapped.push_back({point[1], point[0]});
  auto again = slew_excess(swapped, where);
  CHECK(again[0].excess == Approx(0.03));
  CHECK(again[1].excess == Approx(0.10));

  // a tie in delay takes the first state's slew
  auto tie = slew_excess({{{1.0, 1.0, 0.10, 0.20}, {1.0, 1.0, 0.12, 0.20}}}, {{0.1, 0.01}});
  CHECK(tie[0].excess == Approx(0.02));
  auto tie_swapped = slew_excess({{{1.0, 1.0, 0.12, 0.20}, {1.0, 1.0, 0.10, 0.20}}}, {{0.1, 0.01}});
  CHECK(tie_swapped[0].excess == 0.0);

  CHECK_THROWS(slew_excess(points, {{0.1, 0.01}}));
}

TEST_CASE("a run that returns too few states fails", "[char][states]") {
  StateMeasure broken = [](const std::vector<StateRequest> &) { return std::vector<std::map<Point, Values>>{}; };
  CHECK_THROWS_WITH(refine_states(kStart, 2, broken), Catch::Matchers::ContainsSubstring("count of states"));
  CHECK_THROWS(refine_states(kStart, 0, broken));
}
