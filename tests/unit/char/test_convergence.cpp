#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>

#include "char/convergence.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace sm::character;
namespace fs = std::filesystem;

namespace {

const fs::path cases = fs::path(SM_SOURCE_DIR) / "tests" / "cases" / "char" / "convergence";

ConvergenceRow row(const std::string &cell, double value, double reference, const std::string &figure = "cell_rise") {
  ConvergenceRow out;
  out.cell = cell;
  out.corner = "ss_100C_1v60";
  out.output = "Y";
  out.related_pin = "A";
  out.slew = 0.1;
  out.load = 0.01;
  out.figure = figure;
  out.value = value;
  out.reference = reference;
  return out;
}

int misses(double value, double reference) {
  return judge_convergence({row("sm_inv_2", value, reference)}).begin()->second.misses;
}

}  // namespace

TEST_CASE("a value is judged against 0.5% of its reference or 0.2 ps, whichever is larger") {
  SECTION("0.5% is the larger at 100 ps") {
    CHECK(convergence_bound(0.1) == Approx(0.0005));
    CHECK(misses(0.10051, 0.1) == 1);
    CHECK(misses(0.09949, 0.1) == 1);
    CHECK(misses(0.10049, 0.1) == 0);
    CHECK(misses(0.09951, 0.1) == 0);
  }
  SECTION("0.2 ps is the larger at 10 ps") {
    CHECK(convergence_bound(0.01) == Approx(0.0002));
    CHECK(misses(0.01021, 0.01) == 1);
    CHECK(misses(0.00979, 0.01) == 1);
    CHECK(misses(0.01019, 0.01) == 0);
    CHECK(misses(0.00981, 0.01) == 0);
  }
  SECTION("a negative delay takes its bound from its size") {
    CHECK(convergence_bound(-0.2) == Approx(0.001));
    CHECK(misses(-0.2011, -0.2) == 1);
    CHECK(misses(-0.2009, -0.2) == 0);
  }
}

TEST_CASE("the worst value is picked in either order, the first on a tie, per cell and corner") {
  auto small = row("sm_inv_2", 0.1002, 0.1, "cell_fall");  // 0.4 of its bound
  auto large = row("sm_inv_2", 0.1004, 0.1, "cell_rise");  // 0.8 of its bound
  for (const auto &rows : {std::vector<ConvergenceRow>{small, large}, std::vector<ConvergenceRow>{large, small}}) {
    auto verdicts = judge_convergence(rows);
    REQUIRE(verdicts.size() == 1);
    const auto &verdict = verdicts.begin()->second;
    CHECK(verdict.worst.figure == "cell_rise");
    CHECK(verdict.worst_ratio == Approx(0.8));
    CHECK(verdict.rows == 2);
    CHECK(verdict.misses == 0);
  }
  auto tie = row("sm_inv_2", 0.1004, 0.1, "fall_transition");
  CHECK(judge_convergence({large, tie}).begin()->second.worst.figure == "cell_rise");
  CHECK(judge_convergence({tie, large}).begin()->second.worst.figure == "fall_transition");

  auto other = row("sm_nand2_1", 0.2, 0.1);
  auto verdicts = judge_convergence({small, other});
  REQUIRE(verdicts.size() == 2);
  CHECK(verdicts.at({"sm_inv_2", "ss_100C_1v60"}).misses == 0);
  CHECK(verdicts.at({"sm_nand2_1", "ss_100C_1v60"}).misses == 1);
}

TEST_CASE("a convergence file reads back what was written") {
  auto written = row("sm_inv_2", 0.123456789, -0.0123);
  written.state = "A=1 B=0";
  auto path = fs::temp_directory_path() / "sm_convergence_roundtrip.csv";
  {
    std::ofstream file(path);
    file << convergence_header() << "\n" << convergence_line(written) << "\n";
  }
  auto rows = read_convergence(path.string());
  fs::remove(path);
  REQUIRE(rows.size() == 1);
  CHECK(rows[0].state == "A=1 B=0");
  CHECK(rows[0].value == Approx(0.123456789));
  CHECK(rows[0].reference == Approx(-0.0123));
}

TEST_CASE("a missing reference, a garbled value, an empty or missing file fails") {
  CHECK_THROWS_WITH(read_convergence((cases / "missing_reference.csv").string()),
                    ContainsSubstring("line 3 reference: '' is not a finite number"));
  CHECK_THROWS_WITH(read_convergence((cases / "garbled_value.csv").string()),
                    ContainsSubstring("line 2 value: '0.1x' is not a finite number"));
  CHECK_THROWS_WITH(read_convergence((cases / "short_line.csv").string()), ContainsSubstring("9 fields, not 10"));
  CHECK_THROWS_WITH(read_convergence((cases / "header_only.csv").string()),
                    ContainsSubstring("holds no convergence point"));
  CHECK_THROWS_WITH(read_convergence((cases / "no_such_file.csv").string()), ContainsSubstring("cannot read"));
}

TEST_CASE("the sample holds the table corners and the interior points nearest equal ramp and edge") {
  sm::table::Grid grid{{0.01, 0.1, 0.2, 1.0}, {0.001, 0.01, 0.02, 0.1}};
  // rise transition 0.1 ns everywhere but 0.2 ns at (0.2, 0.01); fall transition 0.1 ns at (0.1, 0.02) only
  auto values = [](const sm::table::Point &point) {
    sm::table::Values out{1, 1, 0.1, 0.5};
    if (point == sm::table::Point{0.2, 0.01}) out[sm::table::RiseTransition] = 0.2;
    if (point == sm::table::Point{0.1, 0.02}) out[sm::table::FallTransition] = 0.1;
    return out;
  };
  auto points = convergence_points(grid, values, 1.0);
  REQUIRE(points.size() == 6);
  CHECK(points[0] == sm::table::Point{0.01, 0.001});
  CHECK(points[1] == sm::table::Point{0.01, 0.1});
  CHECK(points[2] == sm::table::Point{1.0, 0.001});
  CHECK(points[3] == sm::table::Point{1.0, 0.1});
  // rise: (0.1, 0.01) and (0.1, 0.02) tie at slew equal to transition, the first is kept
  CHECK(points[4] == sm::table::Point{0.1, 0.01});
  // fall: (0.1, 0.02) is exact
  CHECK(points[5] == sm::table::Point{0.1, 0.02});
}

TEST_CASE("the nearest interior point is picked whichever comes first") {
  sm::table::Grid grid{{0.01, 0.1, 0.2, 1.0}, {0.001, 0.01, 0.1}};
  for (double nearer : {0.1, 0.2}) {
    auto values = [nearer](const sm::table::Point &point) {
      double transition = point.first == nearer ? point.first * 1.1 : point.first * 1.5;
      return sm::table::Values{1, 1, transition, transition};
    };
    auto points = convergence_points(grid, values, 1.0);
    REQUIRE(points.size() == 6);
    CHECK(points[4].first == nearer);
    CHECK(points[5].first == (nearer == 0.1 ? 0.2 : 0.1));
  }
}

TEST_CASE("the fall pick passes over the rise pick") {
  sm::table::Grid grid{{0.01, 0.1, 0.2, 1.0}, {0.001, 0.01, 0.1}};
  auto values = [](const sm::table::Point &point) {
    return sm::table::Values{1, 1, point.first, point.first == 0.1 ? 0.1 : 0.3};
  };
  auto points = convergence_points(grid, values, 1.0);
  REQUIRE(points.size() == 6);
  CHECK(points[4] == sm::table::Point{0.1, 0.01});
  CHECK(points[5] == sm::table::Point{0.2, 0.01});
}

TEST_CASE("the ramp is the slew over the span of the slew thresholds") {
  sm::table::Grid grid{{0.01, 0.06, 0.1, 1.0}, {0.001, 0.01, 0.1}};
  // a transition of 0.1 ns equals the ramp of the 0.06 ns slew at a span of 0.6, not the 0.1 ns slew
  auto values = [](const sm::table::Point &) { return sm::table::Values{1, 1, 0.1, 0.1}; };
  auto points = convergence_points(grid, values, 0.6);
  REQUIRE(points.size() == 6);
  CHECK(points[4] == sm::table::Point{0.06, 0.01});
  CHECK(points[5] == sm::table::Point{0.1, 0.01});
  CHECK_THROWS(convergence_points(grid, values, 0));
  CHECK_THROWS(convergence_points(grid, values, 1.5));
}

TEST_CASE("a grid without an interior or with a transition not above zero has no sample") {
  auto ones = [](const sm::table::Point &) { return sm::table::Values{1, 1, 1, 1}; };
  CHECK_THROWS(convergence_points({{0.01, 1.0}, {0.001, 0.01, 0.1}}, ones, 0.6));
  auto zero = [](const sm::table::Point &) { return sm::table::Values{1, 1, 0, 1}; };
  CHECK_THROWS(convergence_points({{0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}}, zero, 0.6));
}

TEST_CASE("a cell and corner past the bound is a listed miss only under its own pending row") {
  auto listed = listed_convergence_misses((cases / "pending").string());
  REQUIRE(listed.size() == 1);
  CHECK(listed.begin()->first == std::pair<std::string, std::string>{"sm_a21oi_1", "ss_100C_1v60"});
  CHECK(listed.begin()->second == "cell_fall of B1 to Y at 5 ns and 0.5 fF");

  auto at = [](const std::string &cell, double value) {
    auto out = row(cell, value, 0.1);
    return out;
  };
  // past the bound and listed: no failure; past the bound in another cell: a failure
  auto verdicts = judge_convergence({at("sm_a21oi_1", 0.1006), at("sm_nand2_1", 0.1)});
  CHECK(convergence_failures(verdicts, listed).empty());
  verdicts = judge_convergence({at("sm_a21oi_1", 0.1006), at("sm_nand2_1", 0.1006)});
  auto failures = convergence_failures(verdicts, listed);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("sm_nand2_1") && ContainsSubstring("no row lists them"));

  // listed but within the bound, just under it, or not judged at all
  verdicts = judge_convergence({at("sm_a21oi_1", 0.10049)});
  failures = convergence_failures(verdicts, listed);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("the row must go"));
  verdicts = judge_convergence({at("sm_nand2_1", 0.1)});
  failures = convergence_failures(verdicts, listed);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("not judged"));

  // a missing list, or a garbled row
  CHECK_THROWS_WITH(listed_convergence_misses((cases / "absent_pending").string()), ContainsSubstring("no pending list"));
  CHECK_THROWS_WITH(listed_convergence_misses((cases / "pending_no_corner").string()), ContainsSubstring("CELL/CORNER"));
  CHECK_THROWS_WITH(listed_convergence_misses((cases / "pending_no_reason").string()), ContainsSubstring("no reason"));
}

TEST_CASE("a value past 5% or 2 ps of its reference, whichever is larger, is past the specification's bound") {
  auto past = [](double value, double reference) {
    return judge_specification({row("sm_a21oi_1", value, reference)}).count;
  };
  SECTION("2 ps is the larger at -12.5 ps") {
    CHECK(specification_bound(-0.0125) == Approx(0.002));
    CHECK(past(-0.0125 + 0.002001, -0.0125) == 1);
    CHECK(past(-0.0125 - 0.002001, -0.0125) == 1);
    CHECK(past(-0.0125 + 0.001999, -0.0125) == 0);
    CHECK(past(-0.0125 - 0.001999, -0.0125) == 0);
  }
  SECTION("5% is the larger at 100 ps") {
    CHECK(specification_bound(0.1) == Approx(0.005));
    CHECK(past(0.105001, 0.1) == 1);
    CHECK(past(0.094999, 0.1) == 1);
    CHECK(past(0.104999, 0.1) == 0);
    CHECK(past(0.095001, 0.1) == 0);
  }
  SECTION("a value or reference that is not finite fails and names its row") {
    CHECK_THROWS_WITH(judge_specification({row("sm_a21oi_1", 0.1, std::nan(""))}),
                      ContainsSubstring("sm_a21oi_1") && ContainsSubstring("no finite value or reference"));
    CHECK_THROWS(judge_specification({row("sm_a21oi_1", INFINITY, 0.1)}));
  }
}

TEST_CASE("the worst value past the specification's bound is picked in either order, the first on a tie") {
  auto small = row("sm_a21oi_1", 0.107, 0.1, "cell_rise");
  auto large = row("sm_a21oi_1", 0.11, 0.1, "cell_fall");
  auto within = row("sm_a21oi_1", 0.1, 0.1, "rise_transition");
  for (const auto &rows : {std::vector<ConvergenceRow>{small, large, within}, std::vector<ConvergenceRow>{within, large, small}}) {
    auto verdict = judge_specification(rows);
    CHECK(verdict.count == 2);
    CHECK(verdict.worst.figure == "cell_fall");
    CHECK(verdict.worst_ratio == Approx(2.0));
  }
  auto tie = row("sm_a21oi_1", 0.11, 0.1, "fall_transition");
  CHECK(judge_specification({tie, large}).worst.figure == "fall_transition");
  CHECK(judge_specification({large, tie}).worst.figure == "cell_fall");

  auto reason = specification_reason(judge_specification({small, large}));
  CHECK_THAT(reason, ContainsSubstring("cell_fall of A to Y") && ContainsSubstring("110 ps against 100 ps") &&
                         ContainsSubstring("bound of 5 ps") && ContainsSubstring("2 values past it"));
}

TEST_CASE("a value past the specification's bound leaves its cell out, and only one within it stands as a listed miss") {
  auto listed = listed_convergence_misses((cases / "pending").string());
  REQUIRE(listed.count({"sm_a21oi_1", "ss_100C_1v60"}));
  auto verdicts_of = [](double value, bool written) {
    auto verdicts = judge_convergence({row("sm_a21oi_1", value, -0.0125)});
    for (auto &[key, verdict] : verdicts) verdict.written = written;
    return verdicts;
  };

  // just past 2 ps: left out, and not under a convergence row
  auto verdicts = verdicts_of(-0.0125 + 0.002001, false);
  CHECK(verdicts.begin()->second.past_specification == 1);
  CHECK(convergence_failures(verdicts, {}).empty());
  auto failures = convergence_failures(verdicts, listed);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("leaves the cell out"));
  failures = convergence_failures(verdicts_of(-0.0125 + 0.002001, true), {});
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("the cell was written"));

  // just under 2 ps: a listed miss, and a failure without its row
  verdicts = verdicts_of(-0.0125 + 0.001999, true);
  CHECK(verdicts.begin()->second.past_specification == 0);
  CHECK(verdicts.begin()->second.misses == 1);
  CHECK(convergence_failures(verdicts, listed).empty());
  failures = convergence_failures(verdicts, {});
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("no row lists them"));
}

TEST_CASE("a listed miss of a cell outside the sample is judged from its committed row") {
  auto committed = read_committed_convergence((cases.parent_path() / "committed" / "convergence.csv").string());
  REQUIRE(committed.rows.size() == 4);
  CHECK(committed.written.at({"sm_a21oi_1", "ss_100C_1v60"}));
  CHECK_FALSE(committed.written.at({"sm_mux2_1", "ff_n40C_1v95"}));

  // the sample's fresh row of sm_inv_2 replaces the committed one, and the a21oi miss is read
  auto fresh = row("sm_inv_2", 0.0146, 0.0146);
  fresh.corner = "tt_025C_1v80";
  auto judged = combine_convergence({fresh}, {{{"sm_inv_2", "tt_025C_1v80"}, true}}, committed);
  CHECK(judged.fresh_rows == 1);
  CHECK(judged.committed_rows == 3);
  CHECK(judged.fresh.count({"sm_inv_2", "tt_025C_1v80"}));
  CHECK_FALSE(judged.committed.count({"sm_inv_2", "tt_025C_1v80"}));
  CHECK(judged.committed.count({"sm_a21oi_1", "ss_100C_1v60"}));
  auto verdicts = judge_convergence(judged.rows);
  for (auto &[key, verdict] : verdicts) verdict.written = judged.written.at(key);
  CHECK(verdicts.at({"sm_inv_2", "tt_025C_1v80"}).worst.value == Approx(0.0146));

  auto listed = listed_convergence_misses((cases.parent_path() / "committed" / "pending").string());
  REQUIRE(listed.size() == 2);
  auto failures = convergence_failures(verdicts, listed);

  // the a21oi row is past the bound and listed, so only the buf_8 row, which no row covers, fails
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("sm_buf_8 at ss_100C_1v60") && ContainsSubstring("not judged"));

  // the same listed miss with a committed row within the bound must go
  auto within = committed;
  within.rows[0].value = 0.10049;
  auto again = combine_convergence({}, {}, within);
  auto within_verdicts = judge_convergence(again.rows);
  failures = convergence_failures(within_verdicts, {{{"sm_a21oi_1", "ss_100C_1v60"}, "r"}});
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("the row must go"));
}

TEST_CASE("a committed convergence row that is garbled, or a fresh row without its flag, fails") {
  auto folder = cases.parent_path() / "committed";
  CHECK_THROWS_WITH(read_committed_convergence((folder / "garbled_flag.csv").string()),
                    ContainsSubstring("line 2: the written flag 'yes' is not 0 or 1"));
  CHECK_THROWS_WITH(read_committed_convergence((folder / "both_flags.csv").string()),
                    ContainsSubstring("line 3: sm_inv_2 at tt_025C_1v80 is both written and left out"));
  CHECK_THROWS_WITH(read_committed_convergence((folder / "no_flag.csv").string()), ContainsSubstring("10 fields, not 11"));
  CHECK_THROWS_WITH(read_committed_convergence((folder / "absent.csv").string()), ContainsSubstring("cannot read"));

  // a cell's own file is not the release's report, nor the other way round
  CHECK_THROWS_WITH(read_committed_convergence((cases / "garbled_value.csv").string()), ContainsSubstring("header"));
  CHECK_THROWS_WITH(read_convergence((folder / "convergence.csv").string()), ContainsSubstring("header"));

  CHECK_THROWS_WITH(combine_convergence({row("sm_inv_2", 0.1, 0.1)}, {}, {}), ContainsSubstring("written flag"));
}

TEST_CASE("a cell is left out of a merge only by its own liberty row with a reason") {
  auto pending = (cases.parent_path() / "committed" / "pending").string();
  CHECK(listed_left_out(pending, "sm_mux2_1", "ff_n40C_1v95"));
  CHECK_FALSE(listed_left_out(pending, "sm_mux2_1", "tt_025C_1v80"));
  CHECK_FALSE(listed_left_out(pending, "sm_mux2", "ff_n40C_1v95"));
  CHECK_FALSE(listed_left_out(pending, "sm_buf_8", "tt_025C_1v80"));
  CHECK_FALSE(listed_left_out("", "sm_mux2_1", "ff_n40C_1v95"));
  CHECK_THROWS_WITH(listed_left_out((cases / "absent_pending").string(), "sm_mux2_1", "ff_n40C_1v95"),
                    ContainsSubstring("no pending list"));
}
