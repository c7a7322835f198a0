#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <string>
#include <vector>

#include "check/tristate_check.hpp"
#include "deck/deck.hpp"
#include "liberty/liberty.hpp"
#include "table/table.hpp"

using Catch::Approx;
using namespace sm::check;

namespace {

const std::string kSource = SM_SOURCE_DIR;
const std::string kCorner = "tt_025C_1v80";

std::string small_library() { return sm::deck::read_text(kSource + "/tests/cases/tristate/small.lib"); }

CheckLibrary sources() {
  CheckLibrary library;
  library.pull_kohm = 1.0;
  library.cells["made_up_tbuf"] = {kSource + "/tests/cases/tristate/made_up_tbuf.spice", 0.2, 6.0};
  return library;
}

LibraryReading reading_of(const std::string &text) {
  return read_outputs(sm::liberty::parse_text(text, "small.lib"), kCorner, sources());
}

std::string replace_once(std::string text, const std::string &from, const std::string &to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the case");
  return text.replace(at, from.size(), to);
}

bool any_failure(const LibraryReading &reading, const std::vector<std::string> &words) {
  for (const auto &failure : reading.failures) {
    bool all = true;
    for (const auto &word : words) all = all && failure.find(word) != std::string::npos;
    if (all) return true;
  }
  return false;
}

// the disable group of the case, from its timing header to the end of its cell_fall table
std::string without_disable(const std::string &text) {
  auto begin = text.rfind("timing () {");
  auto end = text.find("rise_transition (\"scalar\")", begin);
  return text.substr(0, begin) + "timing () {\n related_pin : \"A\";\n" + text.substr(end);
}

CheckCell made_up_cell(const std::string &three_state) {
  CheckCell cell;
  cell.name = "made_up_tbuf";
  cell.netlist = kSource + "/tests/cases/tristate/made_up_tbuf.spice";
  cell.inputs = {"A", "TE_B"};
  cell.outputs = {"Z"};
  cell.output = "Z";
  cell.function = "(A)";
  cell.three_state = three_state;
  cell.settle_ns = 0.2;
  cell.settle_kohm = 6.0;
  return cell;
}

CornerSetup made_up_corner() {
  CornerSetup corner;
  corner.corner = kCorner;
  corner.vdd = 1.8;
  corner.temperature = 25;
  corner.models = "* no models";
  auto &c = corner.conventions;
  c.corner = kCorner;
  c.input_threshold_pct_rise = c.input_threshold_pct_fall = 50;
  c.output_threshold_pct_rise = c.output_threshold_pct_fall = 50;
  c.slew_lower_threshold_pct_rise = c.slew_lower_threshold_pct_fall = 20;
  c.slew_upper_threshold_pct_rise = c.slew_upper_threshold_pct_fall = 80;
  c.slew_derate_from_library = 1.0;
  return corner;
}

}  // namespace

TEST_CASE("a value just past 5% of the simulated value is past the bound") {
  auto inside = make_row("c", kCorner, "a", "cell_rise", 0.1, 0.01, 0.005, 1.0499, 1.0);
  auto outside = make_row("c", kCorner, "a", "cell_rise", 0.1, 0.01, 0.005, 1.0501, 1.0);
  CHECK(inside.bound == Approx(0.05));
  CHECK_FALSE(inside.past());
  CHECK(outside.past());
  auto below = make_row("c", kCorner, "a", "cell_rise", 0.1, 0.01, 0.005, 0.9499, 1.0);
  CHECK(below.past());
}

TEST_CASE("a value just past 2 ps is past the bound where 2 ps is the larger") {
  // 5% of 20 ps is 1 ps
  auto inside = make_row("c", kCorner, "a", "cell_fall", 0.1, 0.01, 0.005, 0.02199, 0.02);
  auto outside = make_row("c", kCorner, "a", "cell_fall", 0.1, 0.01, 0.005, 0.02201, 0.02);
  CHECK(inside.bound == Approx(0.002));
  CHECK_FALSE(inside.past());
  CHECK(outside.past());
  CHECK(check_bound(-0.1) == Approx(0.005));
}

TEST_CASE("the worst of an arc is the larger error over bound in either order") {
  auto small = make_row("c", kCorner, "a", "cell_rise", 0.1, 0.01, 0.005, 1.02, 1.0);  // 40% of the bound
  auto large = make_row("c", kCorner, "a", "cell_fall", 0.2, 0.02, 0.015, 1.03, 1.0);  // 60%
  for (const auto &rows : {std::vector<CheckRow>{small, large}, std::vector<CheckRow>{large, small}}) {
    auto verdicts = judge(rows);
    REQUIRE(verdicts.size() == 1);
    const auto &verdict = verdicts.begin()->second;
    CHECK(verdict.rows == 2);
    CHECK(verdict.misses == 0);
    CHECK(verdict.worst.table == "cell_fall");
    CHECK(verdict.worst.ratio() == Approx(0.6));
  }
  auto past = make_row("c", kCorner, "a", "cell_rise", 0.3, 0.03, 0.025, 1.06, 1.0);
  for (const auto &rows : {std::vector<CheckRow>{past, large}, std::vector<CheckRow>{large, past}}) {
    auto verdict = judge(rows).begin()->second;
    CHECK(verdict.misses == 1);
    CHECK(verdict.worst.slew == 0.3);
  }
  auto other_arc = make_row("c", kCorner, "b", "cell_rise", 0.3, 0.03, 0.025, 1.06, 1.0);
  CHECK(judge({small, other_arc}).size() == 2);
}

TEST_CASE("the made-up library reads as one three-state output with three arcs") {
  auto reading = reading_of(small_library());
  INFO((reading.failures.empty() ? "" : reading.failures[0]));
  REQUIRE(reading.failures.empty());
  REQUIRE(reading.outputs.size() == 1);
  const auto &output = reading.outputs[0];
  CHECK(output.cell.output == "Z");
  CHECK(output.cell.own_capacitance == Approx(0.005));
  CHECK(output.cell.three_state == "(TE_B)");
  REQUIRE(output.arcs.size() == 3);
  CHECK(output.arcs[0].tables.size() == 4);
  CHECK(output.arcs[2].arc.type == TimingType::Disable);
  REQUIRE(output.arcs[2].tables.size() == 2);
  CHECK(output.arcs[2].tables[1].name == "cell_fall");
  CHECK(output.arcs[2].tables[1].values.at(2, 0) == Approx(-0.05));
}

TEST_CASE("a library in ps and fF is read in ns and pF") {
  auto text = replace_once(small_library(), "time_unit : \"1ns\"", "time_unit : \"1ps\"");
  text = replace_once(text, "capacitive_load_unit (1.0000000000, \"pf\")", "capacitive_load_unit (1, \"ff\")");
  auto reading = reading_of(text);
  REQUIRE(reading.outputs.size() == 1);
  CHECK(reading.outputs[0].cell.own_capacitance == Approx(0.000005));
  CHECK(reading.outputs[0].arcs[0].tables[0].values.index_1[0] == Approx(0.00001));
}

TEST_CASE("a three-state output without a disable group fails") {
  auto reading = reading_of(without_disable(small_library()));
  CHECK(any_failure(reading, {"made_up_tbuf", kCorner, "output Z", "no three_state_disable group"}));
}

TEST_CASE("a disable group without cell_fall fails naming cell, arc and table") {
  auto text = small_library();
  auto disable = text.find("three_state_disable");
  auto fall = text.find("cell_fall (\"del_1_3_3\")", disable);
  text = text.substr(0, fall) + "cell_fall_missing" + text.substr(fall + std::string("cell_fall").size());
  auto reading = reading_of(text);
  CHECK(any_failure(reading, {"made_up_tbuf", "TE_B->Z three_state_disable", "table cell_fall: missing"}));
  REQUIRE(reading.outputs.size() == 1);
  for (const auto &arc : reading.outputs[0].arcs) CHECK(arc.arc.type != TimingType::Disable);
}

TEST_CASE("a garbled value in a disable table fails naming cell, arc and table") {
  auto text = replace_once(small_library(), "\"0.07, 0.08, 0.09\"", "\"0.07, 0.0x8, 0.09\"");
  auto reading = reading_of(text);
  CHECK(any_failure(reading, {"made_up_tbuf", "TE_B->Z three_state_disable", "table cell_rise", "0.0x8"}));
}

TEST_CASE("a short values row, a garbled capacitance and a garbled file fail") {
  auto short_row = replace_once(small_library(), "\"0.04, 0.05, 0.06\"", "\"0.04, 0.05\"");
  CHECK(any_failure(reading_of(short_row), {"three_state_disable", "table cell_rise", "8 values"}));
  auto capacitance = replace_once(small_library(), "rise_capacitance : 0.004", "rise_capacitance : 0.00z4");
  CHECK(any_failure(reading_of(capacitance), {"made_up_tbuf", "output Z", "0.00z4"}));
  auto text = small_library();
  CHECK_THROWS(sm::liberty::parse_text(text.substr(0, text.rfind('}')), "small.lib"));
}

TEST_CASE("a library of another corner and a cell without netlist fail") {
  auto other = replace_once(small_library(), "made_up__tt_025C_1v80", "made_up__ss_100C_1v60");
  CHECK(any_failure(reading_of(other), {"made_up__ss_100C_1v60", "not of corner " + kCorner}));
  auto reading = read_outputs(sm::liberty::parse_text(small_library(), "small.lib"), kCorner, CheckLibrary{1.0, {}});
  CHECK(any_failure(reading, {"made_up_tbuf", "no netlist"}));
}

TEST_CASE("a table template of other variables fails") {
  auto text = replace_once(small_library(), "variable_1 : \"input_net_transition\"",
                           "variable_1 : \"total_output_net_capacitance\"");
  CHECK(any_failure(reading_of(text), {"combinational", "table cell_rise", "del_1_3_3"}));
}

TEST_CASE("points lie at the centres of the outer and middle grid cells and off both axes") {
  // made-up 4 by 5 table whose corners all differ
  sm::table::Table table;
  table.index_1 = {0.01, 0.04, 0.2, 1.0};
  table.index_2 = {0.001, 0.003, 0.01, 0.05, 0.2};
  for (std::size_t i = 0; i < 4; ++i)
    for (std::size_t j = 0; j < 5; ++j) table.values.push_back(0.01 + 0.1 * i * i + 0.37 * j + 0.05 * i * j * j);
  auto points = check_points(table);
  REQUIRE(points.size() == 12);

  // slew intervals 0, 1, 2 (middle 1); load intervals 0, 1, 3 (middle (4-1)/2 = 1)
  std::vector<double> slew_centres = {0.025, 0.12, 0.6}, load_centres = {0.002, 0.0065, 0.125};
  std::size_t k = 0;
  for (double slew : slew_centres)
    for (double load : load_centres) {
      CHECK(points[k].first == Approx(slew));
      CHECK(points[k].second == Approx(load));
      ++k;
    }
  CHECK(points[9].first == Approx(0.04 + 0.16 / 3));
  CHECK(points[9].second == Approx(0.001 + 0.002 * 2 / 3));
  CHECK(points[10].first == Approx(0.01 + 0.03 * 2 / 3));
  CHECK(points[10].second == Approx(0.003 + 0.007 / 3));
  CHECK(points[11].first == Approx(0.2 + 0.8 * 2 / 3));
  CHECK(points[11].second == Approx(0.05 + 0.15 / 3));

  // off both axes, the last one inside the last interval of both
  for (std::size_t n = 9; n < 12; ++n) {
    for (double slew : table.index_1) CHECK(points[n].first != Approx(slew));
    for (double load : table.index_2) CHECK(points[n].second != Approx(load));
  }
  CHECK(points[11].first > 0.2);
  CHECK(points[11].second > 0.05);

  // bilinear value inside the last cell by hand (slew 2..3, load 3..4)
  double s = 2.0 / 3, l = 1.0 / 3;
  double c00 = table.at(2, 3), c01 = table.at(2, 4), c10 = table.at(3, 3), c11 = table.at(3, 4);
  CHECK(c00 != c01);
  CHECK(c10 != c11);
  CHECK(c00 != c10);
  double hand = (1 - s) * (1 - l) * c00 + (1 - s) * l * c01 + s * (1 - l) * c10 + s * l * c11;
  CHECK(sm::table::interpolate(table, points[11].first, points[11].second) == Approx(hand));
}

TEST_CASE("points of a 2 by 2 table collapse to the one centre and two off points; a 1-wide table fails") {
  sm::table::Table table{{0.1, 0.3}, {0.01, 0.04}, {1, 2, 3, 5}};
  auto points = check_points(table);
  CHECK(points.size() == 3);
  CHECK(points[0] == sm::table::Point{0.2, 0.025});
  sm::table::Table narrow{{0.1}, {0.01, 0.04}, {1, 2}};
  CHECK_THROWS_AS(check_points(narrow), TristateError);
}

TEST_CASE("side states of an active-low enable (TE_B) follow the table's named level") {
  auto cell = made_up_cell("(TE_B)");
  ArcSpec disable{TimingType::Disable, "TE_B", ""};
  auto from_zero = table_edges(cell, disable, "cell_rise", 0.1, 0.02, 0.015);
  REQUIRE(from_zero.size() == 1);
  CHECK(from_zero[0].side.at("A") == false);
  CHECK(from_zero[0].input_rises);
  CHECK(from_zero[0].output_rises);
  auto from_one = table_edges(cell, disable, "cell_fall", 0.1, 0.02, 0.015);
  REQUIRE(from_one.size() == 1);
  CHECK(from_one[0].side.at("A") == true);
  CHECK_FALSE(from_one[0].output_rises);
  CHECK_THROWS_AS(table_edges(cell, disable, "rise_transition", 0.1, 0.02, 0.015), TristateError);

  ArcSpec enable{TimingType::Enable, "TE_B", ""};
  auto ends_high = table_edges(cell, enable, "rise_transition", 0.1, 0.02, 0.015);
  REQUIRE(ends_high.size() == 1);
  CHECK(ends_high[0].side.at("A") == true);
  CHECK_FALSE(ends_high[0].input_rises);
  CHECK(ends_high[0].output_rises);

  ArcSpec data{TimingType::Combinational, "A", ""};
  auto falls = table_edges(cell, data, "cell_fall", 0.1, 0.02, 0.015);
  REQUIRE(falls.size() == 1);
  CHECK(falls[0].side.at("TE_B") == false);
  CHECK_FALSE(falls[0].input_rises);
}

TEST_CASE("side states of an active-high enable (!EN) and a when that allows none") {
  auto cell = made_up_cell("!EN");
  cell.inputs = {"A", "EN"};
  ArcSpec disable{TimingType::Disable, "EN", ""};
  auto from_one = table_edges(cell, disable, "cell_fall", 0.1, 0.02, 0.015);
  REQUIRE(from_one.size() == 1);
  CHECK(from_one[0].side.at("A") == true);
  CHECK_FALSE(from_one[0].input_rises);
  ArcSpec enable{TimingType::Enable, "EN", ""};
  auto ends_low = table_edges(cell, enable, "cell_fall", 0.1, 0.02, 0.015);
  REQUIRE(ends_low.size() == 1);
  CHECK(ends_low[0].input_rises);
  CHECK(ends_low[0].side.at("A") == false);
  ArcSpec blocked{TimingType::Combinational, "A", "!EN"};
  CHECK_THROWS_AS(table_edges(cell, blocked, "cell_rise", 0.1, 0.02, 0.015), TristateError);
}

TEST_CASE("the deck ramps the input over the slew's full swing and pulls with the library's resistance") {
  auto corner = made_up_corner();
  CHECK(input_ramp(corner.conventions, true, 0.3) == Approx(0.5));
  corner.conventions.slew_derate_from_library = 0.5;
  corner.conventions.slew_lower_threshold_pct_fall = 10;
  corner.conventions.slew_upper_threshold_pct_fall = 90;
  CHECK(input_ramp(corner.conventions, false, 0.3) == Approx(0.3 * 0.5 / 0.8));
  corner.conventions.slew_derate_from_library = 1.0;

  auto cell = made_up_cell("(TE_B)");
  auto deck_template = sm::deck::read_text(kSource + "/decks/tristate_check.sp");
  auto edge = table_edges(cell, {TimingType::Disable, "TE_B", ""}, "cell_rise", 0.3, 0.02, 0.015)[0];
  auto deck = edge_deck(deck_template, cell, corner, edge, 2.5, "case");
  CHECK(deck.find("xdut A TE_B vgnd vgnd vpwr vpwr Z made_up_tbuf") != std::string::npos);
  CHECK(deck.find("/2500") != std::string::npos);
  CHECK(deck.find("alter cload = 1.5e-14") != std::string::npos);
  CHECK(deck.find("vin TE_B 0 pwl(0 0 1 0)") != std::string::npos);
  CHECK(deck.find("alter @vin[pwl] = [ 0 0 1e-12 0 5.01e-10 1.8 ]") != std::string::npos);
  CHECK(deck.find("v_A A 0 0\n") != std::string::npos);
  CHECK(deck.find("alter v_A dc = 0\n") != std::string::npos);
  CHECK(deck.find("alter vrail dc = 1.8") != std::string::npos);
  CHECK(deck.find("val=0.18 rise=1") != std::string::npos);
  CHECK(deck.find("alter @vpull[pwl] = [ 0 0 9e-13 0 1e-12 1 ]") != std::string::npos);
}

TEST_CASE("an external load at or below zero fails naming the cell and point") {
  auto corner = made_up_corner();
  auto cell = made_up_cell("(TE_B)");
  auto deck_template = sm::deck::read_text(kSource + "/decks/tristate_check.sp");
  auto edge = table_edges(cell, {TimingType::Disable, "TE_B", ""}, "cell_rise", 0.3, 0.005, 0.0)[0];
  try {
    edge_deck(deck_template, cell, corner, edge, 1.0, "case");
    FAIL("no error");
  } catch (const TristateError &error) {
    std::string text = error.what();
    CHECK(text.find("made_up_tbuf") != std::string::npos);
    CHECK(text.find("slew 0.3 ns index 0.005 pF") != std::string::npos);
  }
}

TEST_CASE("an output 1% of the supply off its rail at the stop has not settled") {
  EdgeSpec edge;
  edge.output_rises = true;
  EdgeResult result;
  result.start = 0.0;
  result.final = 1.8 - 0.0179;
  CHECK(settle_problem(edge, result, 1.8).empty());
  result.final = 1.8 - 0.0181;
  CHECK(settle_problem(edge, result, 1.8).find("not settled") != std::string::npos);
  result.final = 1.8;
  result.start = 0.0181;
  CHECK(settle_problem(edge, result, 1.8).find("starts at") != std::string::npos);
}

TEST_CASE("the library description without pull_kohm fails, and the project's states it") {
  CHECK_THROWS_AS(read_check_library(kSource + "/tests/cases/tristate/no_pull.toml"), TristateError);
  auto library = read_check_library(kSource + "/cells/library.toml");
  CHECK(library.pull_kohm > 0);
  CHECK(library.cells.count("sm_inv_2") == 1);
  CHECK(library.cells.count("sky130_fd_sc_hd__inv_2") == 1);
}
