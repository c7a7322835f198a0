#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "ceff/ceff.hpp"
#include "table/table.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace sm::ceff;

namespace {

Approx tight(double value) { return Approx(value).epsilon(1e-12).margin(1e-15); }

double relative_difference(double a, double b) { return std::abs(a - b) / std::abs(b); }

// driver d, d-m 1 kOhm, m-a 2 kOhm, m-b 0.5 kOhm; 4 fF at d, 10 fF at m, 30 fF at a, 50 fF at b
RcTree branched_tree() {
  RcTree tree;
  tree.net = "n_branch";
  tree.root = "d";
  tree.capacitance = {{"d", 0.004}, {"m", 0.01}, {"a", 0.03}, {"b", 0.05}};
  tree.resistors = {{"d", "m", 1.0}, {"m", "a", 2.0}, {"m", "b", 0.5}};
  return tree;
}

// the same tree, its resistors listed backwards and each turned round
RcTree reversed(RcTree tree) {
  std::reverse(tree.resistors.begin(), tree.resistors.end());
  for (auto &[from, to, resistance] : tree.resistors) std::swap(from, to);
  return tree;
}

Moments pi_moments(const PiModel &pi) {
  return {pi.c1 + pi.c2, -pi.r * pi.c2 * pi.c2, pi.r * pi.r * pi.c2 * pi.c2 * pi.c2};
}

// 20% to 80% thresholds
constexpr double kLower = 0.2;
constexpr double kUpper = 0.8;

// the slew that makes ceff_of give target, by bisection on t50 (Ceff rises with t50)
double slew_giving(const PiModel &pi, double target) {
  double low = 1e-9, high = 1e3;
  if (!(ceff_of(pi, low) < target && target < ceff_of(pi, high)))
    throw std::runtime_error("target " + std::to_string(target) + " pF lies outside the pi's Ceff range");
  for (int pass = 0; pass < 200; ++pass) {
    double middle = std::sqrt(low * high);
    (ceff_of(pi, middle) < target ? low : high) = middle;
  }
  return 2.0 * std::sqrt(low * high) * (kUpper - kLower);
}

PiModel hand_pi() {
  PiModel pi;
  pi.c1 = 0.02;
  pi.r = 1.0;
  pi.c2 = 0.06;
  return pi;
}

// slew ns by load pF, rows at 0.1, 0.5 and 1.3 ns, not a plane
sm::table::Table uneven_table() {
  sm::table::Table table;
  table.index_1 = {0.1, 0.5, 1.3};
  table.index_2 = {0.01, 0.05, 0.2};
  table.values = {0.020, 0.050, 0.140,  //
                  0.040, 0.085, 0.200,  //
                  0.090, 0.150, 0.330};
  return table;
}

sm::table::Table driver_table(double base, double per_pf, double per_ns, double last_load) {
  sm::table::Table table;
  table.index_1 = {0.02, 0.1, 0.4};
  table.index_2 = {0.005, 0.02, last_load};
  for (double slew : table.index_1)
    for (double load : table.index_2) table.values.push_back(base + per_pf * load + per_ns * slew + 2.0 * slew * load);
  return table;
}

}  // namespace

TEST_CASE("moments of a single RC section", "[ceff][moments]") {
  RcTree tree;
  tree.net = "n_single";
  tree.root = "d";
  tree.capacitance = {{"d", 0.0}, {"x", 0.05}};
  tree.resistors = {{"d", "x", 2.0}};

  // y1 = C, y2 = -R C^2, y3 = R^2 C^3 with R = 2 kOhm, C = 0.05 pF
  Moments y = moments(tree);
  CHECK(y.y1 == tight(0.05));
  CHECK(y.y2 == tight(-0.005));
  CHECK(y.y3 == tight(0.0005));
}

TEST_CASE("moments of a three-section ladder", "[ceff][moments]") {
  RcTree tree;
  tree.net = "n_ladder";
  tree.root = "d";
  tree.capacitance = {{"d", 0.0}, {"n1", 0.01}, {"n2", 0.02}, {"n3", 0.04}};
  tree.resistors = {{"d", "n1", 1.0}, {"n1", "n2", 2.0}, {"n2", "n3", 0.5}};

  // n3 through 0.5: (0.04, -0.5*0.04^2, 0.25*0.04^3) = (0.04, -0.0008, 0.000016)
  // plus n2: (0.06, -0.0008, 0.000016)
  // through 2: y2 = -0.0008 - 2*0.0036 = -0.008
  //            y3 = 0.000016 + 2*2*0.06*0.0008 + 4*0.000216 = 0.001072
  // plus n1: (0.07, -0.008, 0.001072)
  // through 1: y2 = -0.008 - 0.0049 = -0.0129
  //            y3 = 0.001072 + 2*0.07*0.008 + 0.000343 = 0.002535
  Moments y = moments(tree);
  CHECK(y.y1 == tight(0.07));
  CHECK(y.y2 == tight(-0.0129));
  CHECK(y.y3 == tight(0.002535));
}

TEST_CASE("moments of a branched tree with unequal branches", "[ceff][moments]") {
  // a through 2: (0.03, -2*0.0009, 4*0.000027) = (0.03, -0.0018, 0.000108)
  // b through 0.5: (0.05, -0.5*0.0025, 0.25*0.000125) = (0.05, -0.00125, 0.00003125)
  // m with both: (0.09, -0.00305, 0.00013925)
  // through 1: y2 = -0.00305 - 0.0081 = -0.01115
  //            y3 = 0.00013925 + 2*0.09*0.00305 + 0.000729 = 0.00141725
  // plus d: y1 = 0.094
  for (const RcTree &tree : {branched_tree(), reversed(branched_tree())}) {
    Moments y = moments(tree);
    CHECK(y.y1 == tight(0.094));
    CHECK(y.y2 == tight(-0.01115));
    CHECK(y.y3 == tight(0.00141725));
  }
  CHECK(total_capacitance(branched_tree()) == tight(0.094));
}

TEST_CASE("the pi model gives back the tree's moments", "[ceff][pi]") {
  Moments tree = moments(branched_tree());
  PiModel pi = pi_model(tree);
  CHECK_FALSE(pi.pure_capacitance);

  // C2 = 0.01115^2 / 0.00141725, R = 0.00141725^2 / 0.01115^3
  CHECK(pi.c2 == Approx(0.0877209384).epsilon(1e-9));
  CHECK(pi.c1 == Approx(0.0062790616).epsilon(1e-8));
  CHECK(pi.r == Approx(1.44899981).epsilon(1e-8));
  REQUIRE(std::abs(pi.c1 - pi.c2) > 0.05);

  Moments own = pi_moments(pi);
  CHECK(own.y1 == tight(tree.y1));
  CHECK(own.y2 == tight(tree.y2));
  CHECK(own.y3 == tight(tree.y3));

  // c1 and c2 swapped
  PiModel swapped = pi;
  std::swap(swapped.c1, swapped.c2);
  Moments wrong = pi_moments(swapped);
  CHECK(relative_difference(wrong.y2, tree.y2) > 0.01);
  CHECK(relative_difference(wrong.y3, tree.y3) > 0.01);
}

TEST_CASE("a net without resistance is a pure capacitance", "[ceff][pi]") {
  RcTree tree;
  tree.net = "n_short";
  tree.root = "d";
  tree.capacitance = {{"d", 0.003}, {"x", 0.02}};
  tree.resistors = {{"d", "x", 0.0}};

  PiModel pi = pi_model(moments(tree));
  CHECK(pi.pure_capacitance);
  CHECK(pi.c1 == tight(0.023));
  CHECK(pi.c2 == 0.0);
  CHECK(pi.r == 0.0);
  CHECK(ceff_of(pi, 0.01) == tight(0.023));

  CeffResult result = iterate_ceff(pi, [](double) { return 0.05; }, kLower, kUpper, tree.net);
  CHECK(result.ceff == tight(0.023));
  CHECK(result.steps == 1);
}

TEST_CASE("moments of the wrong sign are refused", "[ceff][pi][errors]") {
  CHECK_THROWS_AS(pi_model({0.05, 0.001, 0.0005}), CeffError);
  CHECK_THROWS_AS(pi_model({0.05, -0.005, -0.0005}), CeffError);
  CHECK_THROWS_AS(pi_model({0.05, -0.005, 0.0}), CeffError);
  // y2^2 / y3 = 0.1 above y1 = 0.05
  CHECK_THROWS_WITH(pi_model({0.05, -0.01, 0.001}), ContainsSubstring("negative"));
}

TEST_CASE("Ceff at the limits of tau and at one point by hand", "[ceff][formula]") {
  PiModel pi = hand_pi();

  PiModel short_wire = pi;
  short_wire.r = 1e-12;
  CHECK(relative_difference(ceff_of(short_wire, 0.05), 0.08) < 1e-6);

  PiModel long_wire = pi;
  long_wire.r = 1e12;
  CHECK(relative_difference(ceff_of(long_wire, 0.05), 0.02) < 1e-6);

  // tau = 0.06 ns, t50 = 0.05 ns: 0.02 + 0.06 (1 - 1.2 (1 - exp(-0.8333))) = 0.02 + 0.06 * 0.3215 = 0.03929
  CHECK(relative_difference(ceff_of(pi, 0.05), 0.03929) < 0.01);

  CHECK_THROWS_AS(ceff_of(pi, 0.0), CeffError);
  CHECK_THROWS_AS(ceff_of(pi, -0.01), CeffError);
}

TEST_CASE("iterate_ceff on a constant slew", "[ceff][iterate]") {
  PiModel pi = hand_pi();

  // Ceff no longer depends on the load, so the first secant step lands on it
  CeffResult result = iterate_ceff(pi, [](double) { return 0.06; }, kLower, kUpper, "n_constant");
  CHECK(result.steps <= 4);
  CHECK(result.slew == 0.06);
  CHECK(result.t50 == tight(0.05));
  CHECK(result.ceff == Approx(ceff_of(pi, 0.05)).epsilon(1e-12));
}

TEST_CASE("iterate_ceff on a map that overshoots", "[ceff][iterate]") {
  PiModel pi = hand_pi();

  // each load c gives 0.05 - 0.8 (c - 0.05), which a plain iteration needs 33 steps to settle
  auto callback = [&](double load) { return slew_giving(pi, 0.05 - 0.8 * (load - 0.05)); };
  CeffResult result = iterate_ceff(pi, callback, kLower, kUpper, "n_swing");
  CHECK(result.ceff == Approx(0.05).epsilon(1e-6));
  CHECK(result.steps <= 5);
}

TEST_CASE("iterate_ceff fails one step past its cap", "[ceff][iterate]") {
  PiModel pi = hand_pi();

  // a bent map whose root the secant steps reach slowly, as on a heavily shielded net
  auto target = [&](double load) { return 0.02 + 0.06 * std::pow((load - 0.02) / 0.06, 0.15) * 0.5; };
  auto callback = [&](double load) { return slew_giving(pi, std::clamp(target(load), 0.0201, 0.0799)); };
  CeffResult free = iterate_ceff(pi, callback, kLower, kUpper, "n_bent", 1000);
  int needed = free.steps;
  REQUIRE(needed >= 5);
  CHECK(std::abs(target(free.ceff) - free.ceff) < 2e-3 * free.ceff);

  CHECK_THROWS_WITH(iterate_ceff(pi, callback, kLower, kUpper, "n_bent", needed - 1),
                    ContainsSubstring("net n_bent") && ContainsSubstring(std::to_string(needed - 1) + " steps"));
  for (int max_steps : {needed, needed + 1}) {
    CeffResult result = iterate_ceff(pi, callback, kLower, kUpper, "n_bent", max_steps);
    CHECK(result.steps == needed);
    CHECK(result.ceff == tight(free.ceff));
  }
}

TEST_CASE("the stop rule just under and just past 0.1%", "[ceff][iterate]") {
  for (double next : {0.065, 0.13}) {
    CHECK(settled(next * (1.0 + 0.9999e-3), next, 1e-3));
    CHECK_FALSE(settled(next * (1.0 + 1.0001e-3), next, 1e-3));
    CHECK(settled(next * (1.0 - 0.9999e-3), next, 1e-3));
    CHECK_FALSE(settled(next * (1.0 - 1.0001e-3), next, 1e-3));
  }
  CHECK(settled(0.0, 0.0, 1e-3));
}

TEST_CASE("iterate_ceff above the table's last load", "[ceff][iterate][errors]") {
  PiModel pi = hand_pi();

  // the root is 0.05 pF: a limit just above it settles, one just below it fails
  auto callback = [&](double load) { return slew_giving(pi, 0.05 - 0.8 * (load - 0.05)); };
  CHECK(iterate_ceff(pi, callback, kLower, kUpper, "n_limit", 30, 1e-3, 0.0501).ceff == Approx(0.05).epsilon(1e-6));
  CHECK_THROWS_WITH(iterate_ceff(pi, callback, kLower, kUpper, "n_limit", 30, 1e-3, 0.0499),
                    ContainsSubstring("net n_limit") && ContainsSubstring("above the last load index"));

  // a pure capacitance above the limit
  PiModel lumped;
  lumped.c1 = 0.1;
  lumped.pure_capacitance = true;
  CHECK(iterate_ceff(lumped, [](double) { return 0.05; }, kLower, kUpper, "n_lumped", 30, 1e-3, 0.1).ceff == 0.1);
  CHECK_THROWS_AS(iterate_ceff(lumped, [](double) { return 0.05; }, kLower, kUpper, "n_lumped", 30, 1e-3, 0.0999),
                  CeffError);
}

TEST_CASE("iterate_ceff refuses bad arguments", "[ceff][iterate][errors]") {
  PiModel pi = hand_pi();
  auto constant = [](double) { return 0.06; };
  CHECK_THROWS_AS(iterate_ceff(pi, constant, 0.8, 0.2, "n_bad"), CeffError);
  CHECK_THROWS_AS(iterate_ceff(pi, constant, 0.0, 0.8, "n_bad"), CeffError);
  CHECK_THROWS_AS(iterate_ceff(pi, constant, 0.2, 1.0, "n_bad"), CeffError);
  CHECK_THROWS_AS(iterate_ceff(pi, constant, kLower, kUpper, "n_bad", 1), CeffError);
  CHECK_THROWS_AS(iterate_ceff(pi, constant, kLower, kUpper, "n_bad", 30, 0.0), CeffError);
  CHECK_THROWS_AS(iterate_ceff(pi, constant, kLower, kUpper, "n_bad", 30, 1e-3, 0.0), CeffError);
  CHECK_THROWS_WITH(iterate_ceff(pi, [](double) { return 0.0; }, kLower, kUpper, "n_bad"),
                    ContainsSubstring("net n_bad"));
  CHECK_THROWS_WITH(iterate_ceff(pi, [](double) { return std::nan(""); }, kLower, kUpper, "n_bad"),
                    ContainsSubstring("net n_bad"));
  CHECK_THROWS_AS(iterate_ceff(pi, {}, kLower, kUpper, "n_bad"), CeffError);
}

TEST_CASE("Elmore delays of a branched tree do not depend on the resistor order", "[ceff][elmore]") {
  // m: 1 * 0.09 = 0.09; a: 0.09 + 2 * 0.03 = 0.15; b: 0.09 + 0.5 * 0.05 = 0.115
  for (const RcTree &tree : {branched_tree(), reversed(branched_tree())}) {
    std::map<std::string, double> delay = elmore(tree);
    REQUIRE(delay.size() == 4);
    CHECK(delay.at("d") == 0.0);
    CHECK(delay.at("m") == tight(0.09));
    CHECK(delay.at("a") == tight(0.15));
    CHECK(delay.at("b") == tight(0.115));
  }
}

TEST_CASE("sink slew by hand", "[ceff][slew]") {
  // sqrt(0.1^2 + (ln 4 * 0.05)^2) = sqrt(0.01 + 0.0693147^2) = 0.1216739
  CHECK(sink_slew(0.1, 0.05, kLower, kUpper) == Approx(0.1216739).epsilon(1e-6));
  // 10% to 90%: ln 9
  CHECK(sink_slew(0.0, 0.05, 0.1, 0.9) == tight(std::log(9.0) * 0.05));
  CHECK(sink_slew(0.1, 0.0, kLower, kUpper) == tight(0.1));
  CHECK_THROWS_AS(sink_slew(0.1, -0.01, kLower, kUpper), CeffError);
  CHECK_THROWS_AS(sink_slew(0.1, 0.05, 0.8, 0.2), CeffError);
}

TEST_CASE("table_value inside, below and outside the table", "[ceff][table]") {
  sm::table::Table table = uneven_table();

  // inside and on the edges
  for (auto [slew, load] : {std::pair{0.3, 0.02}, std::pair{0.9, 0.1}, std::pair{1.3, 0.2}, std::pair{0.1, 0.01}})
    CHECK(table_value(table, slew, load, "n_table") == tight(sm::table::interpolate(table, slew, load)));

  // at slew 0.1: 0.020 + 0.75 * (0.002 - 0.01) = 0.014; at slew 0.5: 0.040 + 1.125 * (0.002 - 0.01) = 0.031;
  // halfway between at 0.3
  CHECK(table_value(table, 0.3, 0.002, "n_table") == tight(0.0225));
  // on the row at 1.3: 0.090 + 1.5 * (0.0 - 0.01) = 0.075
  CHECK(table_value(table, 1.3, 0.0, "n_table") == tight(0.075));

  // the last load index holds, just past it throws
  CHECK(table_value(table, 0.5, 0.2, "n_table") == tight(0.2));
  CHECK_THROWS_WITH(table_value(table, 0.5, 0.2001, "net n_table"), ContainsSubstring("net n_table"));
  CHECK_THROWS_WITH(table_value(table, 0.5, 0.2001, "net n_table"), ContainsSubstring("load 0.2001 pF"));

  // slews just outside the index
  CHECK_THROWS_WITH(table_value(table, 0.0999, 0.05, "net n_table"), ContainsSubstring("input slew 0.0999 ns"));
  CHECK_THROWS_WITH(table_value(table, 1.3001, 0.05, "net n_table"), ContainsSubstring("net n_table"));

  CHECK_THROWS_AS(table_value(table, 0.5, -0.001, "n_table"), CeffError);
  CHECK_THROWS_AS(table_value(table, std::nan(""), 0.05, "n_table"), CeffError);

  // garbled tables
  sm::table::Table short_values = table;
  short_values.values.pop_back();
  CHECK_THROWS_WITH(table_value(short_values, 0.5, 0.05, "net n_table"), ContainsSubstring("8 values"));
  sm::table::Table one_load = table;
  one_load.index_2 = {0.01};
  one_load.values = {0.02, 0.04, 0.09};
  CHECK_THROWS_AS(table_value(one_load, 0.5, 0.01, "n_table"), CeffError);
  sm::table::Table unsorted = table;
  unsorted.index_2 = {0.05, 0.01, 0.2};
  CHECK_THROWS_AS(table_value(unsorted, 0.5, 0.1, "n_table"), CeffError);
}

TEST_CASE("a garbled RC tree throws naming the net and the node", "[ceff][tree][errors]") {
  RcTree loop = branched_tree();
  loop.resistors.emplace_back("a", "b", 3.0);
  CHECK_THROWS_WITH(moments(loop), ContainsSubstring("net n_branch") && ContainsSubstring("loop"));
  CHECK_THROWS_WITH(elmore(reversed(loop)), ContainsSubstring("net n_branch") && ContainsSubstring("loop"));

  RcTree parallel = branched_tree();
  parallel.resistors.emplace_back("m", "a", 4.0);
  CHECK_THROWS_WITH(moments(parallel), ContainsSubstring("loop"));

  RcTree island = branched_tree();
  island.capacitance["x"] = 0.002;
  CHECK_THROWS_WITH(moments(island), ContainsSubstring("net n_branch") && ContainsSubstring("node x"));

  RcTree apart = branched_tree();
  apart.capacitance["x"] = 0.002;
  apart.capacitance["y"] = 0.002;
  apart.resistors.emplace_back("x", "y", 1.0);
  CHECK_THROWS_WITH(elmore(apart), ContainsSubstring("net n_branch") && ContainsSubstring("not reached"));

  RcTree negative = branched_tree();
  std::get<2>(negative.resistors[1]) = -2.0;
  CHECK_THROWS_WITH(moments(negative), ContainsSubstring("net n_branch") && ContainsSubstring("m to a"));

  RcTree self = branched_tree();
  self.resistors.emplace_back("b", "b", 1.0);
  CHECK_THROWS_WITH(moments(self), ContainsSubstring("net n_branch") && ContainsSubstring("node b to itself"));

  RcTree negative_cap = branched_tree();
  negative_cap.capacitance["a"] = -0.03;
  CHECK_THROWS_WITH(total_capacitance(negative_cap), ContainsSubstring("net n_branch") && ContainsSubstring("node a"));

  RcTree unknown = branched_tree();
  unknown.resistors.emplace_back("b", "z", 1.0);
  CHECK_THROWS_WITH(moments(unknown), ContainsSubstring("net n_branch") && ContainsSubstring("node z"));

  RcTree rootless = branched_tree();
  rootless.root = "q";
  CHECK_THROWS_WITH(moments(rootless), ContainsSubstring("net n_branch") && ContainsSubstring("root node q"));

  RcTree nameless = branched_tree();
  nameless.net.clear();
  CHECK_THROWS_AS(moments(nameless), CeffError);
}

TEST_CASE("one stage of a branched net", "[ceff][stage]") {
  RcTree tree = branched_tree();
  double total = total_capacitance(tree);
  sm::table::Table delay = driver_table(0.015, 1.8, 0.3, 0.2);
  sm::table::Table slew = driver_table(0.010, 2.9, 0.2, 0.2);
  double input_slew = 0.06;

  Stage result = stage(tree, {"a", "b"}, delay, slew, input_slew, kLower, kUpper);
  CHECK(result.total == tight(0.094));
  CHECK(result.ceff > result.pi.c1);
  CHECK(result.ceff < total);
  CHECK(result.steps >= 3);

  // the Ceff that the driver's slew there gives back
  double settled_slew = table_value(slew, input_slew, result.ceff, "check");
  double again = ceff_of(result.pi, settled_slew / (kUpper - kLower) / 2.0);
  CHECK(relative_difference(again, result.ceff) < 1e-3);

  CHECK(result.driver_delay == tight(table_value(delay, input_slew, result.ceff, "check")));
  CHECK(result.driver_slew == tight(settled_slew));

  // the far branch a lags the near branch b, and both lag the driver's pin
  REQUIRE(result.sinks.size() == 2);
  CHECK(result.sinks[0].node == "a");
  CHECK(result.sinks[0].elmore == tight(0.15));
  CHECK(result.sinks[0].delay == tight(result.driver_delay + result.sinks[0].wire));
  CHECK(result.sinks[1].node == "b");
  CHECK(result.sinks[1].elmore == tight(0.115));
  CHECK(result.sinks[0].wire > result.sinks[1].wire);
  CHECK(result.sinks[1].wire > 0.0);
  CHECK(result.sinks[0].slew > result.driver_slew);

  // the sinks the other way round
  Stage turned = stage(reversed(tree), {"b", "a"}, delay, slew, input_slew, kLower, kUpper);
  CHECK(turned.ceff == tight(result.ceff));
  CHECK(turned.sinks[0].node == "b");
  CHECK(turned.sinks[0].delay == Approx(result.sinks[1].delay).epsilon(1e-9));
  CHECK(turned.sinks[1].delay == Approx(result.sinks[0].delay).epsilon(1e-9));
}

TEST_CASE("a stage at the edge of the driver's table", "[ceff][stage][errors]") {
  RcTree tree = branched_tree();
  double total = total_capacitance(tree);

  // the bracket runs up to the total, so a last load index at the total serves
  sm::table::Table delay = driver_table(0.015, 1.8, 0.3, total);
  sm::table::Table slew = driver_table(0.010, 2.9, 0.2, total);
  Stage at_total = stage(tree, {"a"}, delay, slew, 0.06, kLower, kUpper);

  // a last index between Ceff and the total still serves; one just below Ceff does not
  sm::table::Table mid_delay = driver_table(0.015, 1.8, 0.3, at_total.ceff * 1.01);
  sm::table::Table mid_slew = driver_table(0.010, 2.9, 0.2, at_total.ceff * 1.01);
  CHECK(stage(tree, {"a"}, mid_delay, mid_slew, 0.06, kLower, kUpper).ceff == Approx(at_total.ceff).epsilon(2e-3));
  sm::table::Table short_delay = driver_table(0.015, 1.8, 0.3, at_total.ceff * 0.99);
  sm::table::Table short_slew = driver_table(0.010, 2.9, 0.2, at_total.ceff * 0.99);
  CHECK_THROWS_WITH(stage(tree, {"a"}, short_delay, short_slew, 0.06, kLower, kUpper),
                    ContainsSubstring("net n_branch") && ContainsSubstring("above the last load index"));

  CHECK_THROWS_WITH(stage(tree, {"a"}, delay, slew, 0.5, kLower, kUpper),
                    ContainsSubstring("net n_branch") && ContainsSubstring("input slew 0.5 ns"));
  CHECK_THROWS_WITH(stage(tree, {"a", "z"}, delay, slew, 0.06, kLower, kUpper),
                    ContainsSubstring("net n_branch") && ContainsSubstring("sink z"));
  CHECK_THROWS_WITH(stage(tree, {}, delay, slew, 0.06, kLower, kUpper), ContainsSubstring("net n_branch"));
}

TEST_CASE("a stage on a net without resistance drives the total", "[ceff][stage]") {
  RcTree tree;
  tree.net = "n_lumped";
  tree.root = "d";
  tree.capacitance = {{"d", 0.004}, {"x", 0.03}};
  tree.resistors = {{"x", "d", 0.0}};
  sm::table::Table delay = driver_table(0.015, 1.8, 0.3, 0.2);
  sm::table::Table slew = driver_table(0.010, 2.9, 0.2, 0.2);

  // the model into the lumped total is the table there, so the wire term is zero
  Stage result = stage(tree, {"x"}, delay, slew, 0.06, kLower, kUpper);
  CHECK(result.pi.pure_capacitance);
  CHECK(result.ceff == tight(0.034));
  CHECK(result.steps == 1);
  CHECK(result.driver_delay == tight(table_value(delay, 0.06, 0.034, "check")));
  CHECK(std::abs(result.sinks.at(0).wire) < 1e-3 * result.driver_delay);
  CHECK(result.sinks.at(0).slew == Approx(result.driver_slew).epsilon(2e-3));
}

TEST_CASE("the driver's shape and its integral", "[ceff][driver]") {
  // flat up to the knee, then 2y - y^2 down to zero at the rail
  CHECK(driver_shape(0.4, 0.3) == 1.0);
  CHECK(driver_shape(0.4, 0.4) == 1.0);
  CHECK(driver_shape(0.4, 0.7) == tight(0.75));
  CHECK(driver_shape(0.4, 1.0) == 0.0);

  // the closed form against a midpoint sum
  for (double knee : {0.0, 0.35, 0.6})
    for (double level : {0.2, 0.5, 0.8, 0.95}) {
      double sum = 0.0;
      int parts = 200000;
      for (int k = 0; k < parts; ++k) sum += (level / parts) / driver_shape(knee, (k + 0.5) * level / parts);
      CHECK(shape_integral(knee, level) == Approx(sum).epsilon(1e-6));
    }
  CHECK_THROWS_AS(shape_integral(0.4, 1.0), CeffError);
}

TEST_CASE("a constant current into one RC section against the closed form", "[ceff][driver]") {
  // I into C1 at d, R to C2 at x: v_x = (I/Ct)(t - tau (1 - exp(-t/tau))), tau = R C1 C2 / Ct, and
  // v_d = v_x + I R C2/Ct (1 - exp(-t/tau)); the root stays below the knee, so the current is held
  RcTree tree;
  tree.net = "n_section";
  tree.root = "d";
  tree.capacitance = {{"d", 0.01}, {"x", 0.03}};
  tree.resistors = {{"d", "x", 2.0}};
  DriverModel model;
  model.imax = 0.1;
  model.knee = 0.98;
  model.start = 0.05;
  double ct = 0.04, tau = 2.0 * 0.01 * 0.03 / ct, lift = 0.1 * 2.0 * 0.03 / ct;
  auto far = [&](double t) { return (0.1 / ct) * (t - tau * -std::expm1(-t / tau)); };
  auto near = [&](double t) { return far(t) + lift * -std::expm1(-t / tau); };
  auto cross = [](const std::function<double(double)> &v, double level) {
    double low = 0.0, high = 10.0;
    for (int k = 0; k < 200; ++k) (v(0.5 * (low + high)) < level ? low : high) = 0.5 * (low + high);
    return 0.5 * (low + high);
  };
  auto seen = drive_tree(tree, model, {"x", "d"}, kLower, kUpper, 1e-4);
  CHECK(seen.at("x").lower == Approx(0.05 + cross(far, kLower)).epsilon(1e-4));
  CHECK(seen.at("x").half == Approx(0.05 + cross(far, 0.5)).epsilon(1e-4));
  CHECK(seen.at("x").upper == Approx(0.05 + cross(far, kUpper)).epsilon(1e-4));
  CHECK(seen.at("d").half == Approx(0.05 + cross(near, 0.5)).epsilon(1e-4));

  // the lumped run of the same current into the total: a straight line
  auto lumped = drive_lumped(model, ct, kLower, kUpper, 1e-4, "n_section");
  CHECK(lumped.half == Approx(0.05 + 0.5 * ct / 0.1).epsilon(1e-6));
}

TEST_CASE("the fitted driver gives back the table into a lumped load", "[ceff][driver]") {
  sm::table::Table delay = driver_table(0.015, 1.8, 0.3, 0.2);
  sm::table::Table slew = driver_table(0.010, 2.9, 0.2, 0.2);
  for (double load : {0.004, 0.03, 0.15})
    for (double input_slew : {0.02, 0.25}) {
      DriverModel model = fit_driver(delay, slew, input_slew, load, kLower, kUpper, "n_fit");
      CHECK(model.knee > 0.0);
      CHECK(model.knee < kUpper);
      Crossings seen = drive_lumped(model, load, kLower, kUpper, table_value(slew, input_slew, load, "check") / 400.0, "n_fit");
      CHECK(seen.half == Approx(table_value(delay, input_slew, load, "check")).epsilon(1e-9));
      CHECK(seen.upper - seen.lower == Approx(table_value(slew, input_slew, load, "check")).epsilon(1e-3));
    }
}

TEST_CASE("a slope ratio just outside the driver's shapes fails", "[ceff][driver][errors]") {
  // 20% to 80%: the ratio of the slopes runs from 1.2 (a current source) to ln 6 / ln 3 = 1.6309
  sm::table::Table delay = driver_table(0.015, 1.0, 0.3, 0.2);
  for (auto [per_pf, fails] : {std::pair{1.19, true}, {1.21, false}, {1.63, false}, {1.64, true}}) {
    // the slew's slope over the last loads of the first row is per_pf plus the 2 slew load term
    sm::table::Table slew = driver_table(0.010, per_pf * (1.0 + 2.0 * 0.02) - 2.0 * 0.02, 0.2, 0.2);
    if (fails)
      CHECK_THROWS_WITH(fit_driver(delay, slew, 0.06, 0.03, kLower, kUpper, "n_ratio"),
                        ContainsSubstring("n_ratio") && ContainsSubstring("slope ratio"));
    else
      CHECK_NOTHROW(fit_driver(delay, slew, 0.06, 0.03, kLower, kUpper, "n_ratio"));
  }
}

TEST_CASE("the tree run: step halving, zero resistance and bad nodes", "[ceff][driver]") {
  RcTree tree = branched_tree();
  sm::table::Table delay = driver_table(0.015, 1.8, 0.3, 0.2);
  sm::table::Table slew = driver_table(0.010, 2.9, 0.2, 0.2);
  DriverModel model = fit_driver(delay, slew, 0.06, 0.05, kLower, kUpper, "n_branch");
  double step = model.rise / 200.0;
  auto coarse = drive_tree(tree, model, {"a", "b"}, kLower, kUpper, step);
  auto fine = drive_tree(tree, model, {"a", "b"}, kLower, kUpper, step / 2.0);
  for (const char *node : {"a", "b"}) {
    CHECK(coarse.at(node).half == Approx(fine.at(node).half).epsilon(5e-3));
    CHECK(coarse.at(node).upper - coarse.at(node).lower ==
          Approx(fine.at(node).upper - fine.at(node).lower).epsilon(5e-3));
  }

  // a resistor of zero joins two nodes into one
  RcTree joined = tree;
  joined.capacitance["e"] = 0.002;
  joined.resistors.emplace_back("a", "e", 0.0);
  auto seen = drive_tree(joined, model, {"a", "e"}, kLower, kUpper, step);
  CHECK(seen.at("e").half == seen.at("a").half);

  RcTree floating = tree;
  floating.capacitance["m"] = 0.0;
  CHECK_THROWS_WITH(drive_tree(floating, model, {"a"}, kLower, kUpper, step),
                    ContainsSubstring("net n_branch") && ContainsSubstring("node m"));
  CHECK_THROWS_WITH(drive_tree(tree, model, {"z"}, kLower, kUpper, step), ContainsSubstring("node z"));
  CHECK_THROWS_AS(drive_tree(tree, model, {"a"}, kLower, kUpper, 0.0), CeffError);
}
