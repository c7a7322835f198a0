#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "char/characterise.hpp"
#include "char/library.hpp"
#include "char/stimulus.hpp"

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

TEST_CASE("edges follow one another with settling time that grows with the load") {
  auto light = plan_edges(kit_like(), 0.1, 0.001, {10, 0.5, 20});
  auto heavy = plan_edges(kit_like(), 0.1, 0.3, {10, 0.5, 20});
  CHECK(light.prepare < light.edge_a);
  CHECK(light.edge_a + light.ramp_fall < light.edge_b);
  CHECK(light.edge_b + light.ramp_rise < light.stop);
  CHECK(heavy.stop - heavy.edge_b > light.stop - light.edge_b);
  CHECK(heavy.edge_b - heavy.edge_a == Approx(heavy.ramp_fall + 0.2e-9 + 6 * 10e3 * 0.3e-12));
  // the output edge is the faster at a light load, the input ramp at a heavy one
  CHECK(plan_edges(kit_like(), 0.01, 0.001, {10, 0.5, 20}).max_step == Approx((5e-12 + 0.5e3 * 0.001e-12) / 20));
  auto slow = plan_edges(kit_like(), 1.5, 0.001, {10, 0.5, 20});
  CHECK(slow.max_step == Approx(1.5e-9 / 0.6 / 20 / 20));
  CHECK(plan_edges(kit_like(), 0.05, 0.3, {10, 0.5, 20}).max_step == Approx(0.05e-9 / 0.6 / 20));
  CHECK_THAT(light.pwl(1.8), ContainsSubstring("[ 0 0 1e-10 0 "));
}

TEST_CASE("an arc point measures the edges in the right sense") {
  auto plan = plan_edges(kit_like(), 0.1, 0.01, {10, 0.5, 20});
  auto inverting = arc_point({3, 0.1, 0.01}, plan, kit_like(), 1.8, "n_A", "n_Y", false);
  CHECK_THAT(inverting, ContainsSubstring("trig v(n_A) val=0.9 td=" ));
  CHECK_THAT(inverting, ContainsSubstring("SM point=3 cell_rise=$&d_a rise_transition=$&s_a rise_end=$&e_a "
                                          "cell_fall=$&d_b fall_transition=$&s_b fall_end=$&e_b"));
  auto following = arc_point({0, 0.1, 0.01}, plan, kit_like(), 1.8, "n_A", "n_X", true);
  CHECK_THAT(following, ContainsSubstring("SM point=0 cell_fall=$&d_a"));
  CHECK_THAT(following, ContainsSubstring("alter cload 1e-14"));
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
}

TEST_CASE("the project's library description reads") {
  auto library = read_library(SM_SOURCE_DIR "/cells/library.toml");
  REQUIRE(library.own.size() >= 2);
  CHECK(library.own[0].name == "sm_inv_2");
  CHECK(library.own[0].inputs == std::vector<std::string>{"A"});
  CHECK(library.own[1].functions.at("Y") == "!(A&B)");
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
