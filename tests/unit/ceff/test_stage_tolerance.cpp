#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "ceff/ceff.hpp"
#include "table/table.hpp"

using Catch::Approx;
using namespace sm::ceff;

namespace {

constexpr double kLower = 0.2;
constexpr double kUpper = 0.8;

sm::table::Table driver_table(double base, double per_pf, double per_ns) {
  sm::table::Table table;
  table.index_1 = {0.02, 0.1, 0.4};
  table.index_2 = {0.005, 0.02, 0.2};
  for (double slew : table.index_1)
    for (double load : table.index_2) table.values.push_back(base + per_pf * load + per_ns * slew + 2.0 * slew * load);
  return table;
}

}  // namespace

TEST_CASE("the stage stops its Ceff steps at 0.1%", "[ceff][stage]") {
  // driver d, d-m 3 kOhm, m-a 6 kOhm, m-b 1.5 kOhm; 4 fF at d, 10 fF at m, 30 fF at a, 50 fF at b
  RcTree tree;
  tree.net = "n_stop";
  tree.root = "d";
  tree.capacitance = {{"d", 0.004}, {"m", 0.01}, {"a", 0.03}, {"b", 0.05}};
  tree.resistors = {{"d", "m", 3.0}, {"m", "a", 6.0}, {"m", "b", 1.5}};
  sm::table::Table delay = driver_table(0.015, 1.8, 0.3);
  sm::table::Table slew = driver_table(0.010, 2.9, 0.2);
  double input_slew = 0.1;

  // on this net a stop at 0.2% comes one step before the stop at 0.1%, and any looser stop no later
  PiModel pi = pi_model(moments(tree));
  auto slew_at = [&](double load) { return table_value(slew, input_slew, load, "check"); };
  CeffResult held = iterate_ceff(pi, slew_at, kLower, kUpper, tree.net, 30, 1e-3, 0.2);
  CeffResult loose = iterate_ceff(pi, slew_at, kLower, kUpper, tree.net, 30, 2e-3, 0.2);
  REQUIRE(loose.steps < held.steps);

  // the stage's own solve holds the 0.1% stop
  Stage result = stage(tree, {"a", "b"}, delay, slew, input_slew, kLower, kUpper);
  CHECK(result.steps == held.steps);
  CHECK(result.ceff == Approx(held.ceff).epsilon(1e-12).margin(1e-15));
}
