#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "measure/measure.hpp"

using namespace sm::measure;
using Catch::Matchers::ContainsSubstring;

namespace {

Expectation two_points() {
  Expectation expect;
  expect.points = 2;
  expect.keys = {"delay", "slew"};
  expect.positive_keys = {"slew"};
  return expect;
}

void expect_error(const std::string &log, const std::string &part) {
  REQUIRE_THROWS_WITH(read_points(log, two_points()), ContainsSubstring(part));
}

}  // namespace

TEST_CASE("points are read in point order") {
  std::string log =
      "Note: No compatibility mode selected!\n"
      "SM point=1 delay=-2.5E-12 slew=1.0E-11\n"
      "delay               =  7.354337e-12 targ=  1.012354e-09\n"
      "SM point=0 delay=8.02422E-11 slew=3.1E-11\r\n";
  auto points = read_points(log, two_points());
  REQUIRE(points.size() == 2);
  CHECK(points[0].at("delay") == 8.02422E-11);
  CHECK(points[0].at("slew") == 3.1E-11);
  CHECK(points[1].at("delay") == -2.5E-12);
}

TEST_CASE("a missing point is named") {
  expect_error("SM point=0 delay=1e-11 slew=1e-11\n", "point 1 missing");
}

TEST_CASE("a duplicated point is named") {
  expect_error("SM point=0 delay=1e-11 slew=1e-11\nSM point=0 delay=1e-11 slew=1e-11\n",
               "point 0 printed twice");
}

TEST_CASE("a point outside the expected range fails") {
  expect_error("SM point=0 delay=1 slew=1\nSM point=1 delay=1 slew=1\nSM point=2 delay=1 slew=1\n",
               "point 2 is outside");
}

TEST_CASE("a line without its point fails") {
  expect_error("SM delay=1 slew=1\n", "without a point");
}

TEST_CASE("a missing key names point and key") {
  expect_error("SM point=0 delay=1e-11 slew=1e-11\nSM point=1 slew=1e-11\n",
               "point 1 key delay: missing");
}

TEST_CASE("an empty value from a failed measure names point and key") {
  expect_error("SM point=0 delay= slew=1e-11\nSM point=1 delay=1e-11 slew=1e-11\n",
               "point 0 key delay: empty value");
}

TEST_CASE("an unparsable value names point and key") {
  expect_error("SM point=0 delay=1e-11 slew=1e-11\nSM point=1 delay=1.2.3 slew=1e-11\n",
               "point 1 key delay: unreadable value 1.2.3");
  expect_error("SM point=0 delay=1e-11 slew=1e-11\nSM point=1 delay=1e-11x slew=1e-11\n",
               "point 1 key delay: unreadable value");
}

TEST_CASE("nan and inf values name point and key") {
  expect_error("SM point=0 delay=-NAN slew=1e-11\nSM point=1 delay=1e-11 slew=1e-11\n",
               "point 0 key delay: value -NAN");
  expect_error("SM point=0 delay=1e-11 slew=nan\nSM point=1 delay=1e-11 slew=1e-11\n",
               "point 0 key slew: value nan");
  expect_error("SM point=0 delay=1e-11 slew=1e-11\nSM point=1 delay=-INF slew=1e-11\n",
               "point 1 key delay: value -INF");
  expect_error("SM point=0 delay=1e-11 slew=1e-11\nSM point=1 delay=1e-11 slew=inf\n",
               "point 1 key slew: value inf");
}

TEST_CASE("a positive key must be above zero") {
  expect_error("SM point=0 delay=1e-11 slew=0\nSM point=1 delay=1e-11 slew=1e-11\n",
               "point 0 key slew: value 0 is not above zero");
  expect_error("SM point=0 delay=1e-11 slew=1e-11\nSM point=1 delay=1e-11 slew=-1E-12\n",
               "point 1 key slew");
  auto points = read_points(
      "SM point=0 delay=0 slew=1E-300\nSM point=1 delay=-1 slew=1E-30\n", two_points());
  CHECK(points[0].at("slew") > 0.0);
  CHECK(points[1].at("slew") > 0.0);
  CHECK(points[0].at("delay") == 0.0);
}

TEST_CASE("a key printed twice on one line fails") {
  expect_error("SM point=0 delay=1 delay=2 slew=1\nSM point=1 delay=1 slew=1\n",
               "point 0 key delay: printed twice");
}

TEST_CASE("point lines keep only the SM lines") {
  std::string log = "Circuit: rc\n  SM point=0 delay=1E-11\r\nNote: done\nSMALL=1\nSM point=1 delay=2E-11\n";
  CHECK(point_lines(log) == "SM point=0 delay=1E-11\nSM point=1 delay=2E-11\n");
  Expectation expect;
  expect.points = 2;
  expect.keys = {"delay"};
  CHECK(read_points(point_lines(log), expect).size() == 2);
}

TEST_CASE("convergence messages of ngspice are found") {
  CHECK(convergence_failure("doAnalyses: TRAN:  Timestep too small; time = 5.005e-10, timestep = "
                            "8.96303e-24: trouble with node \"out\"\n") ==
        "doAnalyses: TRAN:  Timestep too small; time = 5.005e-10, timestep = 8.96303e-24: "
        "trouble with node \"out\"");
  CHECK(convergence_failure("Warning: singular matrix:  check node float\n") ==
        "Warning: singular matrix:  check node float");
  CHECK(convergence_failure("Transient solution failed -\n") == "Transient solution failed -");
  CHECK(convergence_failure("DC solution failed -\n") == "DC solution failed -");
  CHECK(convergence_failure("Error: Transient op failed, timestep too small\n") ==
        "Error: Transient op failed, timestep too small");
  CHECK(convergence_failure("tran simulation(s) aborted\n") == "tran simulation(s) aborted");
  CHECK(convergence_failure("Too many iterations without convergence\n") ==
        "Too many iterations without convergence");
  CHECK(convergence_failure("iteration limit reached\n") == "iteration limit reached");
  CHECK(convergence_failure("Warning: non-convergence, node out is nan\n") ==
        "Warning: non-convergence, node out is nan");
  CHECK(convergence_failure("Error: ONEequilSolve: No Convergence\n") ==
        "Error: ONEequilSolve: No Convergence");
}

TEST_CASE("a clean log has no convergence message") {
  std::string log =
      "Note: No compatibility mode selected!\n"
      "Circuit: rc test\n"
      "Initial Transient Solution\n"
      "No. of Data Rows : 4014\n"
      "SM point=0 delay=7.35434E-12 note=singular\n"
      "Note: Simulation executed from .control section \n";
  CHECK(convergence_failure(log).empty());
}

TEST_CASE("a ranged key must lie within its range, ends included") {
  auto expect = two_points();
  expect.ranges["end"] = {1.782, 1.818};
  auto line = [](const std::string &first, const std::string &second) {
    return "SM point=0 delay=1e-11 slew=1e-11 end=" + first + "\nSM point=1 delay=1e-11 slew=1e-11 end=" + second +
           "\n";
  };
  CHECK(read_points(line("1.782", "1.818"), expect)[1].at("end") == 1.818);
  CHECK_THROWS_WITH(read_points(line("1.7819", "1.8"), expect), ContainsSubstring("point 0 key end"));
  CHECK_THROWS_WITH(read_points(line("1.8", "1.8181"), expect), ContainsSubstring("point 1 key end"));
  CHECK_THROWS_WITH(read_points("SM point=0 delay=1e-11 slew=1e-11\nSM point=1 delay=1e-11 slew=1e-11 end=1.8\n",
                                expect),
                    ContainsSubstring("point 0 key end: missing"));
}
