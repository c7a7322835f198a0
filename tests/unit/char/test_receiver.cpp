#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <regex>
#include <string>

#include "char/characterise.hpp"
#include "char/stimulus.hpp"
#include "deck/deck.hpp"

using namespace sm::character;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

Thresholds thresholds_at(double input_rise, double input_fall) {
  Thresholds thresholds;
  thresholds.input_rise = input_rise;
  thresholds.input_fall = input_fall;
  thresholds.output_rise = thresholds.output_fall = 50;
  thresholds.lower_rise = thresholds.lower_fall = 20;
  thresholds.upper_rise = thresholds.upper_fall = 80;
  thresholds.derate = 1.0;
  return thresholds;
}

// the from= and to= times of a named integral of the point's lines
std::pair<double, double> window(const std::string &text, const std::string &name) {
  std::smatch match;
  std::regex pattern("meas tran " + name + " integ i\\(vin\\) from=([^ ]+) to=([^ \\n]+)");
  REQUIRE(std::regex_search(text, match, pattern));
  return {std::stod(match[1]), std::stod(match[2])};
}

CellSpec cell_of(const std::string &function, std::vector<std::string> inputs, const std::string &three_state = "") {
  CellSpec cell;
  cell.name = "case_cell";
  cell.inputs = std::move(inputs);
  cell.functions["Y"] = function;
  if (!three_state.empty()) cell.three_states["Y"] = three_state;
  return cell;
}

}  // namespace

TEST_CASE("the receiver windows end at the input's delay threshold and at the end of its ramp") {
  // unequal thresholds, so that a rise and fall swapped moves the window
  auto thresholds = thresholds_at(40, 70);
  DriveBounds drive{0.2, 10, 0.5, 20};
  auto text = receiver_point(3, thresholds, 0.3, 0.002, drive, 1.8, {"n_A", "n_Y", false});
  double ramp = 0.3e-9 / 0.6;

  auto falling_first = window(text, "first_a"), falling_second = window(text, "second_a");
  CHECK(falling_first.first == Approx(kLead));
  CHECK(falling_first.second == Approx(kLead + ramp * 0.3));
  CHECK(falling_second.first == Approx(kLead + ramp * 0.3));
  CHECK(falling_second.second == Approx(kLead + ramp));

  auto rising_first = window(text, "first_b"), rising_second = window(text, "second_b");
  CHECK(rising_first.second == Approx(kLead + ramp * 0.4));
  CHECK(rising_second.first == Approx(kLead + ramp * 0.4));
  CHECK(rising_second.second == Approx(kLead + ramp));
  CHECK(window(text, "charge_b").second == Approx(plan_settle(thresholds, true, 0.3, 0.002, drive).stop));

  // each window's charge over its own share of the swing, the rising edge's current negative
  CHECK_THAT(text, ContainsSubstring("let fall_1 = ($first_a) / 0.54"));
  CHECK_THAT(text, ContainsSubstring("let fall_2 = ($second_a) / 1.26"));
  CHECK_THAT(text, ContainsSubstring("let rise_1 = -1 * ($first_b) / 0.72"));
  CHECK_THAT(text, ContainsSubstring("let rise_2 = -1 * ($second_b) / 1.08"));
  CHECK_THAT(text, ContainsSubstring("echo \"SM point=3 fall_1="));

  // the ramp has a corner at the threshold, on the straight line
  CHECK_THAT(text, ContainsSubstring("1e-12 1.8 " + sm::deck::format_number(kLead + ramp * 0.3) + " 1.26 "));
}

TEST_CASE("the holding state is the first assignment under which no output moves") {
  auto nand = cell_of("!(A&B)", {"A", "B"});
  auto held = holding_state(nand, "A");
  REQUIRE(held);
  CHECK(*held == std::map<std::string, bool>{{"B", false}});
  CHECK_FALSE(holding_state(cell_of("!A", {"A"}), "A"));

  // A1 holds in three states, A2=0 B1=0 counted first, whichever order the pins are given in
  for (auto inputs : {std::vector<std::string>{"A1", "A2", "B1"}, std::vector<std::string>{"B1", "A2", "A1"}}) {
    auto aoi = cell_of("!((A1&A2)|B1)", inputs);
    auto b1 = holding_state(aoi, "B1");
    REQUIRE(b1);
    CHECK(*b1 == std::map<std::string, bool>{{"A1", true}, {"A2", true}});
    auto a1 = holding_state(aoi, "A1");
    REQUIRE(a1);
    CHECK(*a1 == std::map<std::string, bool>{{"A2", false}, {"B1", false}});
  }

  // the select holds where both data inputs agree, the lower one first
  auto mux = cell_of("(A0&!S)|(A1&S)", {"A0", "A1", "S"});
  CHECK(*holding_state(mux, "S") == std::map<std::string, bool>{{"A0", false}, {"A1", false}});

  // a three-state output held low by the pull while its driver is off
  auto tbuf = cell_of("A", {"A", "EN"}, "!EN");
  CHECK(*holding_state(tbuf, "A") == std::map<std::string, bool>{{"EN", false}});
  CHECK(*holding_state(tbuf, "EN") == std::map<std::string, bool>{{"A", false}});
  CHECK_FALSE(output_level(tbuf, "Y", {{"A", true}, {"EN", false}}));
  CHECK(output_level(tbuf, "Y", {{"A", true}, {"EN", true}}));
  CHECK_THROWS(output_level(tbuf, "Y", {{"A", true}}));
}

TEST_CASE("the receiver index adds a quarter of the first slew ahead of the twin's") {
  auto index = receiver_slews({0.01, 0.023, 1.5});
  REQUIRE(index.size() == 4);
  CHECK(index[0] == Approx(0.0025));
  CHECK(index[1] == Approx(0.01));
  CHECK(index[3] == Approx(1.5));
  CHECK_THROWS(receiver_slews({}));
  CHECK_THROWS(receiver_slews({0.0, 0.1}));
}
