#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <sstream>

#include "char/characterise.hpp"
#include "char/library.hpp"
#include "char/stimulus.hpp"
#include "deck/deck.hpp"
#include "measure/measure.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace sm::character;

namespace {

Thresholds kit_like() {
  Thresholds thresholds;
  thresholds.input_rise = thresholds.input_fall = 50;
  thresholds.output_rise = thresholds.output_fall = 50;
  thresholds.lower_rise = thresholds.lower_fall = 20;
  thresholds.upper_rise = thresholds.upper_fall = 80;
  thresholds.derate = 1.0;
  return thresholds;
}

sm::table::Table row_table(std::vector<double> last_row) {
  sm::table::Table table;
  table.index_1 = {0.01, 1.5};
  table.index_2 = {0.001, 0.01, 0.1};
  table.values = {0.01, 0.02, 0.03};
  table.values.insert(table.values.end(), last_row.begin(), last_row.end());
  return table;
}

}  // namespace

TEST_CASE("the input ramp states the slew through thresholds and derate") {
  auto thresholds = kit_like();
  CHECK(ramp_rise(thresholds, 0.5) == Approx(0.5 / 0.6));
  thresholds.derate = 0.5;
  thresholds.lower_fall = 10;
  thresholds.upper_fall = 90;
  CHECK(ramp_fall(thresholds, 0.4) == Approx(0.4 * 0.5 / 0.8));
}

TEST_CASE("every deck runs ngspice on one thread") {
  for (const auto *name : {"arc.sp", "pincap.sp", "receiver.sp"}) {
    auto text = sm::deck::read_text(std::string(SM_SOURCE_DIR) + "/decks/" + name);
    CHECK_THAT(text, ContainsSubstring("num_threads=1"));
  }
}

TEST_CASE("a settling run lasts the ramp, the time to settle and six time constants of the bound") {
  auto light = plan_settle(kit_like(), true, 0.1, 0.001, {0.2, 10, 0.5, 20});
  auto heavy = plan_settle(kit_like(), false, 0.1, 0.3, {0.2, 10, 0.5, 20});
  CHECK(light.ramp == Approx(0.1e-9 / 0.6));
  CHECK(light.stop == Approx(kLead + 0.1e-9 / 0.6 + 0.2e-9 + 6 * 10e3 * 0.001e-12));
  CHECK(heavy.stop == Approx(kLead + 0.1e-9 / 0.6 + 0.2e-9 + 6 * 10e3 * 0.3e-12));
  CHECK(heavy.step == Approx(heavy.stop / 50));
  auto slow_cell = plan_settle(kit_like(), true, 0.1, 0.001, {1.5, 10, 0.5, 20});
  CHECK(slow_cell.stop == Approx(light.stop + 1.3e-9));
}

// the plan holds every step within the ramp to a twentieth of the ramp and within the output edge to a
// twentieth of the edge, and leaves the tail to the settling run
void check_windows(const SettleRun &settle, const EdgeRun &edge, const Settled &settled) {
  double ramp_cap = settle.ramp / 20 * 1.000001;
  double edge_cap = settled.transition / 20 * 1.000001;
  double output_start = settled.last - settled.transition;
  if (settle.ramp < settled.transition)
    for (double t = edge.from; t < kLead + settle.ramp - edge.spacing; t += settle.ramp / 97)
      CHECK(step_limit(settle, edge, t) <= ramp_cap);
  for (double t = output_start; t <= settled.last; t += settled.transition / 89)
    CHECK(step_limit(settle, edge, t) <= edge_cap);
  CHECK(edge.stop >= settled.last);
  CHECK(edge.stop >= kLead + settle.ramp / 2);
  CHECK(edge.stop < settle.stop);
  for (double t = edge.stop * 1.001; t < settle.stop; t += (settle.stop - edge.stop) / 13)
    CHECK(step_limit(settle, edge, t) == settle.step);
}

TEST_CASE("a slow ramp with a fast output edge is split around every crossing of the edge and stops after it") {
  // 1.5 ns slew, 1 fF: the output moves for 40 ps in the middle of a 2.5 ns ramp
  auto settle = plan_settle(kit_like(), true, 1.5, 0.001, {0.2, 6, 0.5, 20});
  Settled settled{1.3e-9, 40e-12, settle.step};
  auto edge = plan_edge(settle.ramp, settled);
  CHECK(edge.fine == Approx(40e-12 / 20));
  CHECK(edge.cap == Approx(settle.ramp / 20));
  CHECK(edge.spacing == Approx(4e-12));

  // from a transition and a settling step before the last crossing to a tenth of a transition and a step after it
  CHECK(edge.from == Approx(1.3e-9 - 40e-12 - settle.step));
  double to = 1.3e-9 + 4e-12 + settle.step;
  CHECK(edge.breakpoints == static_cast<int>(std::floor((to - edge.from) / 4e-12)) + 1);
  CHECK(edge.from + edge.spacing * (edge.breakpoints - 1) <= to);
  CHECK(edge.from + edge.spacing * edge.breakpoints > to);
  CHECK(edge.stop == Approx(1.3e-9 + 4e-12 + settle.step + 4 * edge.fine));
  CHECK(edge.stop < kLead + settle.ramp);
  check_windows(settle, edge, settled);
}

TEST_CASE("a ramp up to ten times the output edge takes the fine step throughout and no breakpoints") {
  Settled settled{1.5e-9, 1e-10, 2e-11};
  auto within = plan_edge(0.999e-9, settled);
  CHECK(within.breakpoints == 0);
  CHECK(within.cap == Approx(1e-10 / 20));
  CHECK(within.cap == within.fine);
  auto beyond = plan_edge(1.001e-9, settled);
  CHECK(beyond.breakpoints > 0);
  CHECK(beyond.cap == Approx(1.001e-9 / 20));
  CHECK(beyond.fine == Approx(within.fine));
}

TEST_CASE("a fast ramp into a heavy load is capped by the output edge after the ramp, and the ramp is split") {
  // 10 ps slew, 0.3 pF: the output takes 1.2 ns between its thresholds and ends 1.5 ns in
  auto settle = plan_settle(kit_like(), false, 0.01, 0.3, {0.2, 6, 0.5, 20});
  Settled settled{1.5e-9, 1.2e-9, settle.step};
  auto edge = plan_edge(settle.ramp, settled);
  CHECK(edge.cap == Approx(1.2e-9 / 20));
  CHECK(edge.fine == Approx(settle.ramp / 20));
  CHECK(edge.breakpoints == 9);
  CHECK(edge.from == Approx(kLead + settle.ramp / 10));
  CHECK(edge.stop == Approx(1.5e-9 + 0.1 * 1.2e-9 + settle.step + 4 * edge.fine));
  CHECK(step_limit(settle, edge, kLead + settle.ramp / 2) == Approx(settle.ramp / 20));
  CHECK(step_limit(settle, edge, kLead + settle.ramp * 1.5) == Approx(1.2e-9 / 20));
  check_windows(settle, edge, settled);

  // the first build's cap of a twentieth of the ramp took 1,944 steps to the stop, the plan 27 and 9 breakpoints
  CHECK(edge_cost(edge) < 1.62e-9 / (0.01e-9 / 0.6 / 20) / 10);
}

TEST_CASE("a ramp just faster than the output edge is split, one just slower is not") {
  Settled settled{1.5e-9, 1e-10, 2e-11};
  CHECK(plan_edge(0.999e-10, settled).breakpoints == 9);
  CHECK(plan_edge(1.001e-10, settled).breakpoints == 0);
  CHECK(plan_edge(1.001e-10, settled).cap == Approx(plan_edge(0.999e-10, settled).cap));
}

TEST_CASE("the convergence reference takes a quarter of each step and spacing over the same windows") {
  Settled fast{1.5e-9, 1.2e-9, 3e-11};
  auto edge = plan_edge(0.1e-9, fast);
  auto reference = plan_edge(0.1e-9, fast, 0.25);
  CHECK(reference.cap == Approx(edge.cap / 4));
  CHECK(reference.fine == Approx(edge.fine / 4));
  CHECK(reference.breakpoints == 39);
  CHECK(reference.stop <= edge.stop);
  CHECK(reference.stop >= 1.5e-9);

  Settled slow{1.3e-9, 40e-12, 5e-11};
  edge = plan_edge(2.5e-9, slow);
  reference = plan_edge(2.5e-9, slow, 0.25);
  CHECK(reference.cap == Approx(edge.cap / 4));
  CHECK(reference.spacing == Approx(edge.spacing / 4));
  CHECK(reference.from == Approx(edge.from));
  CHECK(std::abs(reference.breakpoints - 4 * (edge.breakpoints - 1) - 1) <= 3);
}

TEST_CASE("the stop follows the input's delay threshold where the output is done before it") {
  Thresholds thresholds = kit_like();
  thresholds.input_rise = 40;
  thresholds.input_fall = 40;
  CHECK(input_share(thresholds, true) == Approx(0.4));
  CHECK(input_share(thresholds, false) == Approx(0.6));
  Settled early{0.3e-9, 20e-12, 1e-11};
  auto edge = plan_edge(2e-9, early, 1.0, 0.6);
  CHECK(edge.stop == Approx(kLead + 1.2e-9 + 4 * 1e-12));
  CHECK_THROWS(plan_edge(2e-9, early, 1.0, 0));
  CHECK_THROWS(plan_edge(2e-9, early, 1.0, 1));
  CHECK_THROWS(plan_edge(2e-9, Settled{0.3e-9, 20e-12, -1}));
}

TEST_CASE("the edge run tightens the truncation-error control and each settling run restores ngspice's own") {
  auto falling = plan_settle(kit_like(), false, 0.01, 0.3, {0.2, 6, 0.5, 20});
  auto rising = plan_settle(kit_like(), true, 0.01, 0.3, {0.2, 6, 0.5, 20});
  auto deck = arc_point({0, 0.01, 0.3}, falling, rising, 1.0, 1e-4, kit_like(), 1.8, {"n_A", "n_Y", false});
  auto settling = "option reltol=0.0001 trtol=7 chgtol=1e-14\nalter @vstep[pwl] = [ 0 0 1 0 ]\nalter @vin[pwl]";
  auto edge = "option reltol=1e-05 trtol=1 chgtol=1e-16\nif split_";
  auto first_settling = deck.find(settling), first_edge = deck.find(edge);
  REQUIRE(first_settling != std::string::npos);
  REQUIRE(first_edge != std::string::npos);
  CHECK(first_settling < first_edge);
  auto second_settling = deck.find(settling, first_edge);
  REQUIRE(second_settling != std::string::npos);
  CHECK(deck.find(edge, second_settling) != std::string::npos);
  CHECK_THAT(deck, ContainsSubstring("  alter @vstep[pwl] = pwl_a\nend\ntran $cap_a $stop_a 0 $cap_a\n"));

  auto reference = arc_point({0, 0.01, 0.3}, falling, rising, 0.25, 1e-5, kit_like(), 1.8, {"n_A", "n_Y", false});
  CHECK_THAT(reference, ContainsSubstring("option reltol=1e-05 trtol=7 chgtol=1e-14\n"));
  CHECK_THAT(reference, ContainsSubstring("option reltol=1e-06 trtol=1 chgtol=1e-16\n"));
  CHECK_THAT(reference, ContainsSubstring("  let split_b = 39\n"));
}

TEST_CASE("a settling result that is missing or not above zero has no plan") {
  CHECK_THROWS(plan_edge(0.1e-9, Settled{0, 1e-11}));
  CHECK_THROWS(plan_edge(0.1e-9, Settled{1e-9, -1e-11}));
  CHECK_THROWS(plan_edge(0.1e-9, Settled{std::nan(""), 1e-11}));
  CHECK_THROWS(plan_edge(0, Settled{1e-9, 1e-11}));
}

TEST_CASE("a point measures each edge from its steady state in the right sense") {
  Nodes inverting{"n_A", "n_Y", false};
  auto falling = plan_settle(kit_like(), false, 0.1, 0.01, {0.2, 6, 0.5, 20});
  auto rising = plan_settle(kit_like(), true, 0.1, 0.01, {0.2, 6, 0.5, 20});
  auto deck = arc_point({3, 0.1, 0.01}, falling, rising, 1.0, 1e-4, kit_like(), 1.8, inverting);
  CHECK_THAT(deck, ContainsSubstring("alter cload 1e-14"));
  CHECK_THAT(deck, ContainsSubstring("alter @vin[pwl] = [ 0 1.8 1e-12 1.8 "));
  CHECK_THAT(deck, ContainsSubstring("alter @vin[pwl] = [ 0 0 1e-12 0 "));
  CHECK_THAT(deck, ContainsSubstring("meas tran last_a when v(n_Y)=1.44 rise=1"));
  CHECK_THAT(deck, ContainsSubstring("meas tran last_b when v(n_Y)=0.36 fall=1"));
  CHECK_THAT(deck, ContainsSubstring("trig v(n_A) val=0.9 fall=1 targ v(n_Y) val=0.9 rise=1"));
  CHECK_THAT(deck, ContainsSubstring("trig v(n_A) val=0.9 rise=1 targ v(n_Y) val=0.9 fall=1"));
  CHECK_THAT(deck, ContainsSubstring("unset last_a edge_a end_a fine_a cap_a stop_a split_a from_a delay_a slew_a settled_a steps_a"));
  CHECK_THAT(deck, ContainsSubstring("tran $cap_a $stop_a 0 $cap_a"));
  CHECK_THAT(deck, ContainsSubstring("SM point=3 cell_rise=$delay_a rise_transition=$slew_a rise_last=$last_a "));
  CHECK_THAT(deck, ContainsSubstring(" cell_fall=$delay_b fall_transition=$slew_b "));

  auto following = arc_point({0, 0.1, 0.01}, falling, rising, 0.25, 1e-5, kit_like(), 1.8, {"n_A", "n_X", true});
  CHECK_THAT(following, ContainsSubstring("SM point=0 cell_fall=$delay_a"));
  CHECK_THAT(following, ContainsSubstring(" * 0.25"));
}

TEST_CASE("a pin-capacitance deck integrates each edge from the ramp to its settling stop") {
  DriveBounds drive{0.2, 6, 0.5, 20};
  auto deck = pincap_point(kit_like(), 0.1, 0.0005, drive, 1.8, {"n_A", "n_Y", false});
  auto stop = plan_settle(kit_like(), false, 0.1, 0.0005, drive).stop;
  CHECK_THAT(deck, ContainsSubstring("meas tran charge_a integ i(vin) from=1e-12 to=" + sm::deck::format_number(stop)));
  CHECK_THAT(deck, ContainsSubstring("unset charge_b end_b steps_b"));
  CHECK_THAT(deck, ContainsSubstring("rise_end=$end_a fall_end=$end_b steps_a=$steps_a steps_b=$steps_b"));
}

TEST_CASE("the deck's own plan of an edge run must be the plan's rule") {
  // the ramp is the faster: nine breakpoints, whose count must be exact
  auto plan = plan_edge(1e-10, {3e-10, 2e-10, 1e-11}, 1.0);
  REQUIRE(plan.breakpoints == 9);
  sm::measure::PointValues line{{"rise_last", 3e-10}, {"rise_edge", 2e-10}, {"rise_cap", plan.cap},
                                {"rise_stop", plan.stop}, {"rise_breakpoints", 9}, {"rise_from", plan.from}};
  CHECK_NOTHROW(check_plan(line, "rise", 1e-10, 1e-11, 1.0, 0.5, "here"));
  line["rise_cap"] = plan.cap * (1 + 5e-6);
  CHECK_NOTHROW(check_plan(line, "rise", 1e-10, 1e-11, 1.0, 0.5, "here"));
  line["rise_cap"] = plan.cap * (1 + 2e-5);
  CHECK_THROWS_WITH(check_plan(line, "rise", 1e-10, 1e-11, 1.0, 0.5, "here"), ContainsSubstring("rise_cap"));
  line["rise_cap"] = plan.cap;
  line["rise_stop"] = plan.stop * (1 - 2e-5);
  CHECK_THROWS_WITH(check_plan(line, "rise", 1e-10, 1e-11, 1.0, 0.5, "here"), ContainsSubstring("rise_stop"));
  line["rise_stop"] = plan.stop;
  line["rise_from"] = plan.from * (1 + 2e-5);
  CHECK_THROWS_WITH(check_plan(line, "rise", 1e-10, 1e-11, 1.0, 0.5, "here"), ContainsSubstring("rise_from"));
  line["rise_from"] = plan.from;
  line["rise_breakpoints"] = 10;
  CHECK_THROWS_WITH(check_plan(line, "rise", 1e-10, 1e-11, 1.0, 0.5, "here"), ContainsSubstring("breakpoints"));
  line["rise_breakpoints"] = 9;
  CHECK_THROWS(check_plan(line, "rise", 1e-10, 1e-11, 0.25, 0.5, "here"));
  CHECK_THROWS_WITH(check_plan(line, "fall", 1e-10, 1e-11, 1.0, 0.5, "here"), ContainsSubstring("fall_last"));

  // the output edge is the faster by more than ten: the count may round by one either way, not by two
  auto slow = plan_edge(2.5e-9, {1.3e-9, 40e-12, 5e-11}, 1.0);
  sm::measure::PointValues counted{{"fall_last", 1.3e-9}, {"fall_edge", 40e-12}, {"fall_cap", slow.cap},
                                   {"fall_stop", slow.stop}, {"fall_from", slow.from}};
  for (int off : {-1, 0, 1}) {
    counted["fall_breakpoints"] = slow.breakpoints + off;
    CHECK_NOTHROW(check_plan(counted, "fall", 2.5e-9, 5e-11, 1.0, 0.5, "here"));
  }
  counted["fall_breakpoints"] = slow.breakpoints + 2;
  CHECK_THROWS(check_plan(counted, "fall", 2.5e-9, 5e-11, 1.0, 0.5, "here"));
}

TEST_CASE("points are packed into no more decks than slots, each about the least cost or more") {
  SECTION("a light batch goes into one deck") {
    auto groups = pack_points({10, 20, 30}, 4, 100);
    REQUIRE(groups.size() == 1);
    CHECK(groups[0] == std::vector<std::size_t>{0, 1, 2});
  }
  SECTION("a heavy batch fills the slots, longest first onto the lightest") {
    auto groups = pack_points({50, 10, 40, 30, 20}, 2, 60);
    REQUIRE(groups.size() == 2);
    CHECK(groups[0] == std::vector<std::size_t>{0, 1, 4});
    CHECK(groups[1] == std::vector<std::size_t>{2, 3});
  }
  SECTION("the lightest deck takes the next point whichever order the costs come in") {
    auto forward = pack_points({40, 30, 20, 10}, 2, 50);
    auto backward = pack_points({10, 20, 30, 40}, 2, 50);
    REQUIRE(forward.size() == 2);
    REQUIRE(backward.size() == 2);
    CHECK(forward[0] == std::vector<std::size_t>{0, 3});
    CHECK(forward[1] == std::vector<std::size_t>{1, 2});
    CHECK(backward[0] == std::vector<std::size_t>{0, 3});
    CHECK(backward[1] == std::vector<std::size_t>{1, 2});
  }
  SECTION("the count follows the total over the least cost") {
    CHECK(pack_points(std::vector<double>(10, 10.0), 8, 30).size() == 3);
    CHECK(pack_points(std::vector<double>(10, 10.0), 8, 29.9).size() == 3);
    CHECK(pack_points(std::vector<double>(3, 100.0), 8, 1).size() == 3);
  }
  SECTION("every point is placed once") {
    std::vector<double> costs = {5, 1, 9, 3, 7, 2, 8};
    std::vector<std::size_t> seen;
    for (const auto &group : pack_points(costs, 3, 10)) seen.insert(seen.end(), group.begin(), group.end());
    std::sort(seen.begin(), seen.end());
    CHECK(seen == std::vector<std::size_t>{0, 1, 2, 3, 4, 5, 6});
  }
  SECTION("no slot, no least cost or a garbled cost fails") {
    CHECK_THROWS(pack_points({1}, 0, 10));
    CHECK_THROWS(pack_points({1}, 2, 0));
    CHECK_THROWS(pack_points({1, std::nan("")}, 2, 10));
    CHECK_THROWS(pack_points({1, -1}, 2, 10));
  }
}

TEST_CASE("max_capacitance is where the worse slew reaches the limit") {
  // the rise slew crosses 1.5 ns halfway between 0.01 and 0.1 pF
  auto rise = row_table({0.5, 1.0, 2.0});
  auto fall = row_table({0.4, 0.8, 1.2});
  CHECK(max_capacitance(rise, fall, 1.5) == Approx(0.055));
  CHECK(max_capacitance(fall, rise, 1.5) == Approx(0.055));

  // just past and just short of the limit at the last load
  CHECK(max_capacitance(row_table({0.5, 1.0, 1.5001}), fall, 1.5) < 0.1);
  CHECK(max_capacitance(row_table({0.5, 1.0, 1.4999}), fall, 1.5) == Approx(0.1));

  // already past at the first load
  CHECK(max_capacitance(row_table({1.6, 1.7, 1.8}), fall, 1.5) == Approx(0.001));

  auto other = fall;
  other.index_2 = {0.001, 0.02, 0.1};
  CHECK_THROWS(max_capacitance(rise, other, 1.5));
}

TEST_CASE("a garbled function in the library description names the cell") {
  CHECK_THROWS_WITH(read_library(SM_SOURCE_DIR "/tests/cases/char/garbled_function.toml"),
                    ContainsSubstring("sm_bad_1"));
  CHECK_THROWS_WITH(read_library(SM_SOURCE_DIR "/tests/cases/char/missing_area.toml"),
                    ContainsSubstring("area"));
  CHECK_THROWS(read_library(SM_SOURCE_DIR "/tests/cases/char/no_such_file.toml"));
  CHECK_THROWS_WITH(read_library(SM_SOURCE_DIR "/tests/cases/char/no_settle_time.toml"), ContainsSubstring("settle_ns"));
}

TEST_CASE("the project's library description reads") {
  auto library = read_library(SM_SOURCE_DIR "/cells/library.toml");
  REQUIRE(library.own.size() >= 2);
  CHECK(library.own[0].name == "sm_inv_2");
  CHECK(library.own[0].inputs == std::vector<std::string>{"A"});
  CHECK(library.own[1].functions.at("Y") == "!(A&B)");
}

TEST_CASE("the sample names own cells once each at each corner") {
  auto library = read_library(SM_SOURCE_DIR "/cells/library.toml");
  CHECK(library.sample.at("tt_025C_1v80") == std::vector<std::string>{"sm_inv_2", "sm_nand2_1", "sm_tbuf_4"});
  CHECK(library.sample.at("ss_100C_1v60") == std::vector<std::string>{"sm_nand2_1"});
  CHECK(library.sample.at("ff_n40C_1v95") == std::vector<std::string>{"sm_nand2_1"});
  auto path = [](const std::string &name) { return std::string(SM_SOURCE_DIR) + "/tests/cases/char/" + name + ".toml"; };
  CHECK_THROWS_WITH(read_library(path("sample_twice")), ContainsSubstring("sm_inv_2 is entered twice"));
  CHECK_THROWS_WITH(read_library(path("sample_twin")),
                    ContainsSubstring("[sample] tt_025C_1v80: sky130_fd_sc_hd__inv_2 is not an own cell"));
  CHECK_THROWS_WITH(read_library(path("sample_number")), ContainsSubstring("holds a non-string"));
}

TEST_CASE("corner names give the process section") {
  CHECK(process_section("tt_025C_1v80") == "tt");
  CHECK(process_section("ss_100C_1v60") == "ss");
  CHECK_THROWS(process_section("xx_025C_1v80"));
}

TEST_CASE("the greatest is picked in either order, the first on a tie") {
  CHECK(first_greatest({0.2, 0.3}) == 1);
  CHECK(first_greatest({0.3, 0.2}) == 0);
  CHECK(first_greatest({0.3, 0.3, 0.1}) == 0);
  CHECK(first_greatest({0.1, 0.3, 0.3}) == 1);
  CHECK_THROWS(first_greatest({}));
}

TEST_CASE("a fragment is merged only as its run's record says") {
  auto folder = std::string(SM_SOURCE_DIR) + "/tests/cases/char/stats/";
  CHECK(fragment_written(folder + "sm_inv_2.csv"));
  CHECK_FALSE(fragment_written(folder + "sm_nand2_1.csv"));
  CHECK_THROWS_WITH(fragment_written(folder + "sm_other_1.csv"), ContainsSubstring("not sm_other_1"));
  CHECK_THROWS_WITH(fragment_written(folder + "sm_flagless_1.csv"), ContainsSubstring("no written flag"));
  CHECK_THROWS(fragment_written(folder + "sm_garbled_1.csv"));
  CHECK_THROWS_WITH(fragment_written(folder + "sm_missing_1.csv"), ContainsSubstring("cannot read"));
}

TEST_CASE("a garbled when condition in the library description names the cell and the expression") {
  auto path = [](const std::string &name) { return std::string(SM_SOURCE_DIR) + "/tests/cases/char/" + name + ".toml"; };
  CHECK_THROWS_WITH(read_library(path("garbled_when")),
                    ContainsSubstring("sm_badmux_1") && ContainsSubstring("\"!A0&\""));
  CHECK_THROWS_WITH(read_library(path("unknown_when_pin")), ContainsSubstring("sm_badmux_1") && ContainsSubstring("Q"));
  CHECK_THROWS_WITH(read_library(path("empty_when")),
                    ContainsSubstring("sm_badmux_1") && ContainsSubstring("allows no side state"));
}

TEST_CASE("an own cell's conditional arcs come ahead of its default arc") {
  CellSpec mux;
  mux.name = "sm_mux2_1";
  mux.inputs = {"A0", "A1", "S"};
  mux.functions = {{"X", "(A0&!S)|(A1&S)"}};
  mux.conditions = {{"S", {"!A0&A1", "A0&!A1"}}};
  auto arcs = cell_arcs(mux, "X");
  REQUIRE(arcs.size() == 5);
  CHECK(arcs[0].related_pin == "A0");
  CHECK(arcs[1].related_pin == "A1");
  CHECK(arcs[2].when == "!A0&A1");
  CHECK(arcs[2].sense == sm::arcs::Sense::PositiveUnate);
  CHECK(arcs[3].when == "A0&!A1");
  CHECK(arcs[3].sense == sm::arcs::Sense::NegativeUnate);
  CHECK(arcs[4].when.empty());
  CHECK(arcs[4].sense == sm::arcs::Sense::NonUnate);
  CHECK(arcs[4].states.size() == 2);

  // a twin follows the kit's groups and needs one for every arc of its function
  CellSpec twin = mux;
  twin.is_twin = true;
  twin.conditions.clear();
  twin.kit_timings = {{"X", "A0", "positive_unate", "", ""},
                      {"X", "A1", "positive_unate", "", ""},
                      {"X", "S", "positive_unate", "", ""},
                      {"X", "S", "negative_unate", "", ""}};
  auto kit = cell_arcs(twin, "X");
  REQUIRE(kit.size() == 4);
  CHECK(kit[2].states.size() == 1);
  CHECK(kit[2].states[0].label() == "A0=0 A1=1");
  CHECK(kit[3].states[0].label() == "A0=1 A1=0");
  twin.kit_timings.pop_back();
  twin.kit_timings.pop_back();
  CHECK_THROWS_WITH(cell_arcs(twin, "X"), ContainsSubstring("no combinational timing group of S"));
}

TEST_CASE("a three-state deck's external load is the index less the output's own capacitance") {
  using sm::character::deck_load;
  CHECK(deck_load(0.0057039, 0.0053, "here") == Catch::Approx(0.0004039));
  CHECK(deck_load(0.5, 0.0, "here") == 0.5);
  CHECK_THROWS_WITH(deck_load(0.0053, 0.0053, "here"), ContainsSubstring("here: the load index"));
  CHECK_THROWS(deck_load(0.0052999, 0.0053, "here"));
  CHECK_THROWS(deck_load(0.1, -0.001, "here"));
}

TEST_CASE("the kit's three-state index less the pin capacitance that it states gives the external loads") {
  using sm::character::external_loads;
  // the first index of ebufn_4 at each corner holds 0.5 fF and the Z capacitance of that corner
  for (auto [index, stated] : {std::pair{0.0057039, 0.005204}, {0.0054708, 0.004971}, {0.0058132, 0.005313}})
    CHECK(external_loads({index}, stated, "kit")[0] == Approx(0.0005).epsilon(1e-3));
  auto loads = external_loads({0.0057039, 0.0090053, 0.22494}, 0.005204, "tt");
  REQUIRE(loads.size() == 3);
  CHECK(loads[2] == Approx(0.219736));
  // a stated capacitance at or above the first index leaves nothing to load
  CHECK_THROWS_WITH(external_loads({0.0057039, 0.009}, 0.0057039, "tt"), ContainsSubstring("tt: the kit's index"));
  CHECK_THROWS(external_loads({0.0057039, 0.009}, 0.0057040, "tt"));
  CHECK_THROWS(external_loads({}, 0.005204, "tt"));
  CHECK_THROWS(external_loads({0.0057039}, 0.0, "tt"));
}

TEST_CASE("a disable edge is refused where the pull moves the driven level past 5% of the supply") {
  using sm::character::check_sag;
  CHECK_NOTHROW(check_sag(1.8 - 0.0899, 1.8, 1.8, 100, "here"));
  CHECK_THROWS_WITH(check_sag(1.8 - 0.0901, 1.8, 1.8, 100, "here"), ContainsSubstring("here: with the pull of 100 kohm"));
  CHECK_NOTHROW(check_sag(0.0799, 0.0, 1.6, 100, "here"));
  CHECK_THROWS(check_sag(0.0801, 0.0, 1.6, 100, "here"));
  CHECK_THROWS(check_sag(std::nan(""), 0.0, 1.6, 100, "here"));
}
