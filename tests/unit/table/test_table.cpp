#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <limits>
#include <stdexcept>

#include "table/table.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace sm::table;

namespace {

// 3 by 3 table whose values all differ
Table sample_table() {
  Table table;
  table.index_1 = {0.1, 0.3, 0.7};
  table.index_2 = {0.01, 0.02, 0.05};
  table.values = {1.0, 2.0, 4.0,  //
                  3.0, 5.0, 8.0,  //
                  6.0, 9.0, 15.0};
  return table;
}

// evaluator over a function of the point, counting every point it is asked for
struct Recorder {
  std::function<Values(double, double)> function;
  std::map<Point, int> asked;
  std::vector<std::size_t> batches;

  Evaluator evaluator() {
    return [this](const std::vector<Point> &points) {
      batches.push_back(points.size());
      std::map<Point, Values> results;
      for (const auto &point : points) {
        ++asked[point];
        results[point] = function(point.first, point.second);
      }
      return results;
    };
  }
};

Values same(double value) { return {value, value, value, value}; }

Grid unit_grid() { return {{0.0, 1.0}, {0.0, 1.0}}; }

}  // namespace

TEST_CASE("interpolation on the grid and inside it", "[table][interpolate]") {
  Table table = sample_table();

  CHECK(interpolate(table, 0.3, 0.05) == Approx(8.0));
  CHECK(interpolate(table, 0.1, 0.01) == Approx(1.0));
  CHECK(interpolate(table, 0.7, 0.05) == Approx(15.0));

  // first interval of both axes, t = 0.5, u = 0.5
  CHECK(interpolate(table, 0.2, 0.015) == Approx((1.0 + 2.0 + 3.0 + 5.0) / 4.0));

  // last interval of both axes, t = 0.25, u = 1/3: 2.5 + 2 + 1.5 + 1.25
  CHECK(interpolate(table, 0.4, 0.03) == Approx(7.25));
}

TEST_CASE("interpolation off the grid extrapolates from the outer interval", "[table][interpolate]") {
  Table table = sample_table();

  // beyond both upper ends, t = 1.5, u = 2 on the last cell: 5 + 6 + 6 + 9
  CHECK(interpolate(table, 0.9, 0.08) == Approx(26.0));

  // below both lower ends, t = -0.5, u = -1 on the first cell: 1 - 1 - 1 + 0.5
  CHECK(interpolate(table, 0.0, 0.0) == Approx(-0.5));

  // slew below, load above, t = -0.5, u = 2 on cell (0, 1): 2 - 1.5 + 4 - 1
  CHECK(interpolate(table, 0.0, 0.08) == Approx(3.5));

  // slew inside, load above, t = 0.5, u = 4/3 on cell (0, 1): 2 + 1.5 + 8/3 + 2/3
  CHECK(interpolate(table, 0.2, 0.06) == Approx(41.0 / 6.0));

  // slew above, load inside, t = 1.5, u = 0.5 on cell (1, 0): 3 + 4.5 + 1 + 0.75
  CHECK(interpolate(table, 0.9, 0.015) == Approx(9.25));
}

TEST_CASE("an axis of one point is constant along it", "[table][interpolate]") {
  Table table;
  table.index_1 = {0.2};
  table.index_2 = {0.01, 0.03};
  table.values = {1.0, 3.0};
  CHECK(interpolate(table, 5.0, 0.02) == Approx(2.0));
  CHECK(interpolate(table, 0.0, 0.04) == Approx(4.0));
}

TEST_CASE("interpolation rejects broken tables", "[table][interpolate]") {
  Table empty;
  CHECK_THROWS_AS(interpolate(empty, 0.1, 0.1), TableError);

  Table short_values = sample_table();
  short_values.values.pop_back();
  CHECK_THROWS_AS(interpolate(short_values, 0.1, 0.1), TableError);

  Table unsorted = sample_table();
  unsorted.index_1 = {0.1, 0.7, 0.3};
  CHECK_THROWS_AS(interpolate(unsorted, 0.1, 0.1), TableError);

  Table repeated = sample_table();
  repeated.index_2 = {0.01, 0.01, 0.05};
  CHECK_THROWS_AS(interpolate(repeated, 0.1, 0.1), TableError);

  Table no_load = sample_table();
  no_load.index_2.clear();
  CHECK_THROWS_AS(interpolate(no_load, 0.1, 0.1), TableError);

  CHECK_THROWS_AS(interpolate(sample_table(), std::nan(""), 0.1), TableError);
}

TEST_CASE("centre bound is the larger of the two bounds", "[table][refine]") {
  RefineOptions options;
  CHECK(centre_bound(options, 1.0) == Approx(0.025));
  CHECK(centre_bound(options, -1.0) == Approx(0.025));
  CHECK(centre_bound(options, 0.01) == Approx(0.001));
  CHECK(centre_bound(options, 0.0) == Approx(0.001));
}

TEST_CASE("a bilinear function converges in one pass", "[table][refine]") {
  Recorder recorder;
  recorder.function = [](double slew, double load) {
    return Values{0.5 + 2.0 * slew + 4.0 * load + 3.0 * slew * load, 0.25 + slew, 1.0 + load,
                  0.125 + slew + load};
  };
  Grid start{{0.0, 0.5, 1.0}, {0.0, 0.25, 0.5}};

  RefineResult result = refine(start, recorder.evaluator());

  CHECK(result.converged);
  CHECK(result.passes == 1);
  CHECK(result.grid.slews == start.slews);
  CHECK(result.grid.loads == start.loads);
  CHECK(result.points_simulated == 13);
  CHECK(recorder.batches == std::vector<std::size_t>{13});
  CHECK(result.residual.error == 0.0);
  CHECK(result.residual.relative == 0.0);

  // tables hold the grid values
  for (int figure = 0; figure < 4; ++figure) {
    const Table &table = result.tables[figure];
    REQUIRE(table.values.size() == 9);
    for (std::size_t i = 0; i < 3; ++i)
      for (std::size_t j = 0; j < 3; ++j)
        CHECK(table.at(i, j) == recorder.function(start.slews[i], start.loads[j])[figure]);
  }
  CHECK(interpolate(result.tables[CellRise], 0.75, 0.125) ==
        Approx(recorder.function(0.75, 0.125)[CellRise]));
}

TEST_CASE("absolute bound: just past it inserts, just under it does not", "[table][refine]") {
  RefineOptions options;
  options.relative_bound = 0.0;
  options.absolute_bound = 0.001;

  // c*slew^2 misses its centre by c/4
  auto run = [&](double factor, Recorder &recorder) {
    double curvature = 4.0 * factor * options.absolute_bound;
    recorder.function = [curvature](double slew, double) {
      return Values{curvature * slew * slew, 0.0, 0.0, 0.0};
    };
    return refine(unit_grid(), recorder.evaluator(), options);
  };

  SECTION("1.001 x bound") {
    Recorder recorder;
    RefineResult result = run(1.001, recorder);
    CHECK(result.converged);
    CHECK(result.passes == 2);
    CHECK(result.grid.slews == std::vector<double>{0.0, 0.5, 1.0});
    CHECK(result.grid.loads == std::vector<double>{0.0, 1.0});
    CHECK(recorder.batches == std::vector<std::size_t>{5, 4, 2});
    CHECK(result.points_simulated == 11);
    CHECK(result.residual.error == Approx(1.001e-3 / 4.0));
    CHECK(result.residual.figure == "cell_rise");
  }

  SECTION("0.999 x bound") {
    Recorder recorder;
    RefineResult result = run(0.999, recorder);
    CHECK(result.converged);
    CHECK(result.passes == 1);
    CHECK(result.grid.slews == std::vector<double>{0.0, 1.0});
    CHECK(result.grid.loads == std::vector<double>{0.0, 1.0});
    CHECK(result.points_simulated == 5);
    CHECK(result.residual.error == Approx(0.999e-3));
    CHECK(result.residual.bound == Approx(1e-3));
    CHECK(result.residual.figure == "cell_rise");
    CHECK(result.residual.at == Point{0.5, 0.5});
    CHECK(result.residual.simulated == Approx(0.999e-3));
    CHECK(result.residual.bilinear == Approx(2.0 * 0.999e-3));
  }
}

TEST_CASE("relative bound: just past it inserts, just under it does not", "[table][refine]") {
  RefineOptions options;
  options.relative_bound = 0.025;
  options.absolute_bound = 1e-9;
  const double offset = 1.0;

  // offset + c*load^2 misses its centre by c/4 against a bound of rel*(offset + c/4)
  auto run = [&](double factor, Recorder &recorder) {
    double scaled = factor * options.relative_bound;
    double curvature = 4.0 * scaled * offset / (1.0 - scaled);
    recorder.function = [curvature, offset](double, double load) {
      return Values{0.0, offset + curvature * load * load, 0.0, 0.0};
    };
    return refine(unit_grid(), recorder.evaluator(), options);
  };

  SECTION("1.001 x bound") {
    Recorder recorder;
    RefineResult result = run(1.001, recorder);
    CHECK(result.converged);
    CHECK(result.passes == 2);
    CHECK(result.grid.slews == std::vector<double>{0.0, 1.0});
    CHECK(result.grid.loads == std::vector<double>{0.0, 0.5, 1.0});
    CHECK(result.points_simulated == 11);
  }

  SECTION("0.999 x bound") {
    Recorder recorder;
    RefineResult result = run(0.999, recorder);
    CHECK(result.converged);
    CHECK(result.passes == 1);
    CHECK(result.grid.loads == std::vector<double>{0.0, 1.0});
    CHECK(result.residual.figure == "cell_fall");
    CHECK(result.residual.error / result.residual.bound == Approx(0.999));
    CHECK(result.residual.relative == Approx(0.999 * 0.025));
  }
}

TEST_CASE("the axis with the curvature is split", "[table][refine]") {
  RefineOptions options;
  options.relative_bound = 0.0;
  options.absolute_bound = 0.001;

  SECTION("curvature in slew") {
    Recorder recorder;
    recorder.function = [](double slew, double load) {
      return Values{0.0, 0.01 * slew * slew + 0.3 * load, 0.0, 0.0};
    };
    RefineResult result = refine(unit_grid(), recorder.evaluator(), options);
    CHECK(result.converged);
    CHECK(result.grid.slews == std::vector<double>{0.0, 0.5, 1.0});
    CHECK(result.grid.loads == std::vector<double>{0.0, 1.0});
  }

  SECTION("curvature in load") {
    Recorder recorder;
    recorder.function = [](double slew, double load) {
      return Values{0.0, 0.0, 0.3 * slew, 0.01 * load * load};
    };
    RefineResult result = refine(unit_grid(), recorder.evaluator(), options);
    CHECK(result.converged);
    CHECK(result.grid.slews == std::vector<double>{0.0, 1.0});
    CHECK(result.grid.loads == std::vector<double>{0.0, 0.5, 1.0});
  }

  SECTION("edges of both axes missing split both") {
    options.max_passes = 2;
    Recorder recorder;
    recorder.function = [](double slew, double load) {
      return same(0.01 * slew * slew + 0.01 * load * load);
    };
    RefineResult result = refine(unit_grid(), recorder.evaluator(), options);
    CHECK(result.grid.slews == std::vector<double>{0.0, 0.5, 1.0});
    CHECK(result.grid.loads == std::vector<double>{0.0, 0.5, 1.0});
  }

  SECTION("a miss that no edge shows splits both") {
    // zero on every edge, 0.002 at the centre
    options.max_passes = 2;
    Recorder recorder;
    recorder.function = [](double slew, double load) {
      return same(0.032 * slew * (1.0 - slew) * load * (1.0 - load));
    };
    RefineResult result = refine(unit_grid(), recorder.evaluator(), options);
    CHECK(result.grid.slews == std::vector<double>{0.0, 0.5, 1.0});
    CHECK(result.grid.loads == std::vector<double>{0.0, 0.5, 1.0});
  }

  SECTION("an edge just past its bound is split alone, one just under it is not") {
    options.max_passes = 2;
    for (double share : {1.001, 0.999}) {
      // slew edges miss by share times the bound, load edges are linear, the centre misses by more
      Recorder recorder;
      recorder.function = [share](double slew, double load) {
        return same(4 * 0.001 * share * slew * (1.0 - slew) + 0.004 * slew * (1.0 - slew) * load * (1.0 - load) * 16);
      };
      RefineResult result = refine(unit_grid(), recorder.evaluator(), options);
      CHECK(result.grid.slews == std::vector<double>{0.0, 0.5, 1.0});
      if (share > 1.0)
        CHECK(result.grid.loads == std::vector<double>{0.0, 1.0});
      else
        CHECK(result.grid.loads == std::vector<double>{0.0, 0.5, 1.0});
    }
  }

  SECTION("only missing cells are split") {
    // curvature only above slew 1, load curvature only above load 1
    Recorder recorder;
    recorder.function = [](double slew, double load) {
      double past_slew = std::max(0.0, slew - 1.0);
      double past_load = std::max(0.0, load - 1.0);
      return Values{0.01 * past_slew * past_slew, 0.0, 0.0, 0.012 * past_load * past_load};
    };
    Grid start{{0.0, 1.0, 2.0}, {0.0, 1.0, 2.0}};
    RefineResult result = refine(start, recorder.evaluator(), options);
    CHECK(result.converged);
    CHECK(result.grid.slews == std::vector<double>{0.0, 1.0, 1.5, 2.0});
    CHECK(result.grid.loads == std::vector<double>{0.0, 1.0, 1.5, 2.0});
  }
}

TEST_CASE("a function that never converges stops at max_passes", "[table][refine]") {
  RefineOptions options;
  options.max_passes = 3;

  Recorder recorder;
  recorder.function = [](double slew, double load) {
    return same(1.0 + std::sin(1000.0 * slew + 1731.0 * load));
  };
  RefineResult result = refine({{0.0, 0.1, 0.2}, {0.0, 0.1}}, recorder.evaluator(), options);

  CHECK_FALSE(result.converged);
  CHECK(result.passes == 3);
  CHECK(result.residual.error > result.residual.bound);

  // the last pass only checks: centres of the final grid are known, nothing outside it is asked
  CHECK(recorder.batches.size() == 5);
  std::size_t cells = (result.grid.slews.size() - 1) * (result.grid.loads.size() - 1);
  CHECK(static_cast<std::size_t>(result.points_simulated) >=
        result.grid.slews.size() * result.grid.loads.size() + cells);
}

TEST_CASE("refinement runs until a pass inserts nothing, at most six passes", "[table][refine]") {
  RefineOptions options;
  CHECK(options.max_passes == 6);
  options.relative_bound = 0.0;

  SECTION("a table that needs a fifth pass is written") {
    // a slew interval of h misses by 0.5 h^2 / 4 at its centre, 1.95 ps at the fourth pass and 0.49 ps at the fifth
    Recorder recorder;
    recorder.function = [](double slew, double load) { return same(0.5 * slew * slew + 0.1 * load); };
    RefineResult result = refine(unit_grid(), recorder.evaluator(), options);
    CHECK(result.converged);
    CHECK(result.passes == 5);
    CHECK(result.grid.slews.size() == 17);
  }

  SECTION("a residual just under the target at the sixth pass is written, one just past it is not") {
    for (double share : {0.999, 1.001}) {
      // the sixth pass checks slew intervals of 1/32, whose centres miss by share times the 1 ps target
      Recorder recorder;
      recorder.function = [share](double slew, double) { return same(4.096 * share * slew * slew); };
      RefineResult result = refine(unit_grid(), recorder.evaluator(), options);
      CHECK(result.passes == 6);
      CHECK(result.residual.error == Approx(0.001 * share));
      CHECK(result.converged == (share < 1.0));
    }
  }

  SECTION("a table that still misses after the sixth pass is not") {
    Recorder recorder;
    recorder.function = [](double slew, double load) { return same(1.0 + std::sin(1000.0 * slew + 1731.0 * load)); };
    RefineResult result = refine({{0.0, 0.1, 0.2}, {0.0, 0.1}}, recorder.evaluator(), options);
    CHECK_FALSE(result.converged);
    CHECK(result.passes == 6);
    CHECK(result.residual.error > result.residual.bound);
  }
}

TEST_CASE("one pass at most checks only", "[table][refine]") {
  RefineOptions options;
  options.max_passes = 1;
  options.relative_bound = 0.0;

  Recorder recorder;
  recorder.function = [](double slew, double) { return same(slew * slew); };
  RefineResult result = refine(unit_grid(), recorder.evaluator(), options);
  CHECK_FALSE(result.converged);
  CHECK(result.passes == 1);
  CHECK(result.points_simulated == 5);
  CHECK(result.residual.error == Approx(0.25));
}

TEST_CASE("no point is evaluated twice", "[table][refine]") {
  Recorder recorder;
  recorder.function = [](double slew, double load) {
    return Values{std::exp(2.0 * slew) * (1.0 + 3.0 * load * load), 0.1 + slew * slew,
                  0.2 + std::sqrt(load + 0.01), 0.05 + slew * load * load};
  };
  RefineResult result = refine({{0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}}, recorder.evaluator());

  std::size_t asked = 0;
  for (const auto &[point, count] : recorder.asked) {
    INFO("slew " << point.first << " load " << point.second);
    CHECK(count == 1);
    asked += count;
  }
  CHECK(asked == static_cast<std::size_t>(result.points_simulated));
  CHECK(result.passes > 1);
  for (std::size_t size : recorder.batches) CHECK(size > 0);
}

TEST_CASE("evaluator failures propagate", "[table][refine]") {
  SECTION("throws on the first batch") {
    Evaluator failing = [](const std::vector<Point> &) -> std::map<Point, Values> {
      throw std::runtime_error("ngspice failed on deck inv_2_tt_a");
    };
    CHECK_THROWS_WITH(refine(unit_grid(), failing), "ngspice failed on deck inv_2_tt_a");
  }

  SECTION("throws on the edge batch") {
    int calls = 0;
    Evaluator failing = [&calls](const std::vector<Point> &points) {
      if (++calls == 2) throw std::runtime_error("edge deck failed");
      std::map<Point, Values> results;
      for (const auto &point : points) results[point] = same(point.first * point.first);
      return results;
    };
    RefineOptions options;
    options.relative_bound = 0.0;
    CHECK_THROWS_WITH(refine(unit_grid(), failing, options), "edge deck failed");
  }

  SECTION("a point left out throws") {
    Evaluator partial = [](const std::vector<Point> &points) {
      std::map<Point, Values> results;
      for (std::size_t k = 1; k < points.size(); ++k) results[points[k]] = same(1.0);
      return results;
    };
    CHECK_THROWS_AS(refine(unit_grid(), partial), TableError);
  }

  SECTION("a value that is not finite throws") {
    Evaluator broken = [](const std::vector<Point> &points) {
      std::map<Point, Values> results;
      for (const auto &point : points)
        results[point] = Values{1.0, std::numeric_limits<double>::quiet_NaN(), 1.0, 1.0};
      return results;
    };
    CHECK_THROWS_WITH(refine(unit_grid(), broken), ContainsSubstring("cell_fall"));
  }
}

TEST_CASE("refine rejects a bad start", "[table][refine]") {
  Evaluator constant = [](const std::vector<Point> &points) {
    std::map<Point, Values> results;
    for (const auto &point : points) results[point] = same(1.0);
    return results;
  };
  CHECK_THROWS_AS(refine({{0.1}, {0.0, 1.0}}, constant), TableError);
  CHECK_THROWS_AS(refine({{0.2, 0.1}, {0.0, 1.0}}, constant), TableError);
  CHECK_THROWS_AS(refine({{0.1, 0.2}, {}}, constant), TableError);

  RefineOptions options;
  options.max_passes = 0;
  CHECK_THROWS_AS(refine(unit_grid(), constant, options), TableError);
  CHECK_THROWS_AS(refine(unit_grid(), Evaluator{}), TableError);
}

TEST_CASE("the largest value of each figure over the side states", "[table][largest]") {
  Values first{1.0, 2.0, 0.4, 0.2};
  Values second{1.5, 1.8, 0.3, 0.4};

  SECTION("unequal values in both orders, each figure on its own") {
    Values expected{1.5, 2.0, 0.4, 0.4};
    CHECK(largest({first, second}) == expected);
    CHECK(largest({second, first}) == expected);
  }

  SECTION("the slew of a state that is not the slowest") {
    // the second state is slower in cell_rise, the first has the larger rise_transition
    CHECK(largest({first, second})[RiseTransition] == 0.4);
  }

  SECTION("a tie") {
    Values twin{1.0, 2.0, 0.4, 0.2};
    CHECK(largest({first, twin}) == first);
  }

  SECTION("one state") { CHECK(largest({second}) == second); }

  SECTION("no state or a value that is not finite throws") {
    CHECK_THROWS_AS(largest({}), TableError);
    CHECK_THROWS_AS(largest({first, {1.0, std::nan(""), 0.1, 0.1}}), TableError);
  }
}

TEST_CASE("the residual is the centre that misses its bound by most, in both orders", "[table][refine]") {
  // one figure misses by a large error under a loose bound, another by a small error under a tight one
  auto run = [](int loose, int tight) {
    Recorder recorder;
    recorder.function = [=](double slew, double load) {
      bool centre = slew == 0.5 && load == 0.5;
      Values values{1.0, 1.0, 1.0, 1.0};
      values[loose] = centre ? 1.02 : 1.0;      // error 0.02, bound 0.0255, ratio 0.78
      values[tight] = centre ? 0.0108 : 0.01;  // error 0.0008, bound 0.001, ratio 0.80
      return values;
    };
    return refine({{0.0, 1.0}, {0.0, 1.0}}, recorder.evaluator());
  };

  auto first = run(CellRise, CellFall);
  CHECK(first.converged);
  CHECK(first.residual.figure == "cell_fall");
  CHECK(first.residual.error == Approx(0.0008));

  auto second = run(CellFall, CellRise);
  CHECK(second.residual.figure == "cell_rise");
  CHECK(second.residual.error == Approx(0.0008));
}
