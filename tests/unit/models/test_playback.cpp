#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <string>

#include "models/playback.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace sm::models;

namespace {

std::string case_path(const std::string &name) { return std::string(SM_SOURCE_DIR) + "/tests/cases/models/" + name; }

}  // namespace

TEST_CASE("the playback takes the residual's centre and three points off both axes, one in the last cell") {
  sm::table::Grid grid{{0.01, 0.1, 0.4, 1.0, 1.5}, {0.001, 0.002, 0.01, 0.05}};
  auto points = playback_points(grid, {0.25, 0.006});
  REQUIRE(points.size() == 4);
  CHECK(points[0].kind == "residual");
  CHECK(points[0].at == sm::table::Point{0.25, 0.006});

  // a third of the way: slew cell 1 of 4, load cell 1 of 3, at 0.3 and 0.6 of the cell
  CHECK(points[1].kind == "third");
  CHECK(points[1].at.first == Approx(0.1 + 0.3 * 0.3));
  CHECK(points[1].at.second == Approx(0.002 + 0.6 * 0.008));

  // two thirds: slew cell 2, load cell 2, at 0.6 and 0.3
  CHECK(points[2].kind == "two_thirds");
  CHECK(points[2].at.first == Approx(0.4 + 0.6 * 0.6));
  CHECK(points[2].at.second == Approx(0.01 + 0.3 * 0.04));

  // the last cell on both axes, at 0.4 and 0.7
  CHECK(points[3].kind == "last");
  CHECK(points[3].at.first == Approx(1.0 + 0.4 * 0.5));
  CHECK(points[3].at.second == Approx(0.01 + 0.7 * 0.04));

  // off both axes: no point holds a grid value
  for (std::size_t k = 1; k < points.size(); ++k) {
    for (double slew : grid.slews) CHECK(points[k].at.first != Approx(slew));
    for (double load : grid.loads) CHECK(points[k].at.second != Approx(load));
  }
}

TEST_CASE("a grid of two points on an axis plays back in its one cell, and a smaller one fails") {
  auto points = playback_points({{0.1, 0.5}, {0.001, 0.003}}, {0.3, 0.002});
  REQUIRE(points.size() == 4);
  CHECK(points[1].at.first == Approx(0.1 + 0.3 * 0.4));
  CHECK(points[3].at.second == Approx(0.001 + 0.7 * 0.002));
  CHECK_THROWS_WITH(playback_points({{0.1}, {0.001, 0.003}}, {0.1, 0.002}), ContainsSubstring("two slews"));
  CHECK_THROWS(playback_points({{0.1, 0.2}, {0.001}}, {0.1, 0.002}));
}

TEST_CASE("the residual centres are read from refinement rows, a later file replacing an earlier one") {
  auto residuals = read_residuals({case_path("residuals.csv")});
  REQUIRE(residuals.size() == 4);

  // the enable and disable families of one pin, told apart by the timing type that ends the note
  CHECK(residuals.at({"sm_tbuf_4", "tt_025C_1v80", "Z", "EN", "three_state_enable"}) == sm::table::Point{0.7569, 0.0097});
  CHECK(residuals.at({"sm_tbuf_4", "tt_025C_1v80", "Z", "EN", "three_state_disable"}) == sm::table::Point{1.0754, 0.0248});
  auto inverter = residuals.at({"sm_inv_2", "tt_025C_1v80", "Y", "A", "combinational"});
  CHECK(inverter.first == Approx(1.39384288));
  CHECK(inverter.second == Approx(0.0054237575));
  CHECK(residuals.at({"sm_mux2_1", "tt_025C_1v80", "X", "S", "combinational"}).second == Approx(0.002));

  auto replaced = read_residuals({case_path("residuals.csv"), case_path("residuals_fresh.csv")});
  CHECK(replaced.at({"sm_inv_2", "tt_025C_1v80", "Y", "A", "combinational"}) == sm::table::Point{0.2, 0.003});
  CHECK(replaced.count({"sm_mux2_1", "tt_025C_1v80", "X", "S", "combinational"}) == 1);
  auto other_order = read_residuals({case_path("residuals_fresh.csv"), case_path("residuals.csv")});
  CHECK(other_order.at({"sm_inv_2", "tt_025C_1v80", "Y", "A", "combinational"}).first == Approx(1.39384288));
}

TEST_CASE("a residual without its point, a garbled one, another file or a missing one fails") {
  CHECK_THROWS_WITH(read_residuals({case_path("residual_no_load.csv")}),
                    ContainsSubstring("residual_no_load.csv:2") && ContainsSubstring("no load"));
  CHECK_THROWS_WITH(read_residuals({case_path("residual_garbled.csv")}),
                    ContainsSubstring("residual_garbled.csv:2 slew: '1.3x' is not a finite number"));
  CHECK_THROWS_WITH(read_residuals({case_path("playback.csv")}), ContainsSubstring("the first line is not the header"));
  CHECK_THROWS_WITH(read_residuals({case_path("absent.csv")}), ContainsSubstring("cannot read"));
}

TEST_CASE("a playback file reads back what was written, and a short or garbled row fails") {
  auto rows = read_playback(case_path("playback.csv"));
  REQUIRE(rows.size() == 1);
  CHECK(rows[0].when == "!A0&A1");
  CHECK(rows[0].values[1] == Approx(0.475298));
  CHECK(playback_line(rows[0]) ==
        "sm_mux2_1,tt_025C_1v80,X,S,combinational,non_unate,!A0&A1,residual,1.0753715,0.00640611,0.241424,0.475298,0.0708751,"
        "0.0675443");

  PlaybackRow plain{"sm_inv_2", "ss_100C_1v60", "Y", "A", "combinational", "negative_unate", "", "last", 0.5, 0.01,
                    {0.1, 0.2, 0.3, 0.4}};
  CHECK(playback_line(plain) == "sm_inv_2,ss_100C_1v60,Y,A,combinational,negative_unate,,last,0.5,0.01,0.1,0.2,0.3,0.4");

  CHECK_THROWS_WITH(read_playback(case_path("playback_short.csv")), ContainsSubstring("13 fields, not 14"));
  CHECK_THROWS_WITH(read_playback(case_path("playback_garbled.csv")), ContainsSubstring("'nan' is not a finite number"));
  CHECK_THROWS_WITH(read_playback(case_path("residuals.csv")), ContainsSubstring("not the playback header"));
  CHECK_THROWS_WITH(read_playback(case_path("absent.csv")), ContainsSubstring("cannot read"));
}
