#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/liberty.hpp"
#include "models/models.hpp"
#include "table/table.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace sm::models;

namespace {

Approx tight(double value) { return Approx(value).epsilon(1e-12).margin(1e-15); }

// 3 by 3 table that is not a plane
sm::table::Table uneven_table() {
  sm::table::Table table;
  table.index_1 = {0.1, 0.5, 1.3};
  table.index_2 = {0.01, 0.05, 0.2};
  table.values = {0.020, 0.050, 0.140,  //
                  0.040, 0.085, 0.200,  //
                  0.090, 0.150, 0.330};
  return table;
}

double plane(double slew, double load) { return 0.013 + 2.7 * load + 0.41 * slew - 1.9 * slew * load; }

const GridError *find_error(const TableFits &fits, const std::string &model, double slew, double load) {
  for (const GridError &error : fits.errors)
    if (error.model == model && error.slew == slew && error.load == load) return &error;
  return nullptr;
}

std::size_t count_model(const TableFits &fits, const std::string &model) {
  return static_cast<std::size_t>(
      std::count_if(fits.fits.begin(), fits.fits.end(), [&](const Fit &fit) { return fit.model == model; }));
}

std::string table_text(const std::string &figure, const std::string &index_1, const std::string &index_2,
                       const std::string &values) {
  return "        " + figure + " (tmpl) {\n          index_1 (\"" + index_1 + "\");\n          index_2 (\"" + index_2 +
         "\");\n          values (" + values + ");\n        }\n";
}

const std::string kSlews = "0.1, 0.5, 1.3";
const std::string kLoads = "0.01, 0.05, 0.2";

// two timing groups: an inverter's combinational arc with all four tables, a flip-flop's clock to output arc
// with its rise tables only
std::string library_text(const std::string &time_unit = "1ns", const std::string &load_unit = "1, pf",
                         const std::string &inverter_tables = "") {
  std::string inverter = inverter_tables;
  if (inverter.empty()) {
    inverter = table_text("cell_rise", kSlews, kLoads, "\"0.020, 0.050, 0.140\", \"0.040, 0.085, 0.200\", "
                                                       "\"0.090, 0.150, 0.330\"") +
               table_text("cell_fall", kSlews, kLoads, "\"0.015, 0.040, 0.120\", \"0.035, 0.070, 0.170\", "
                                                       "\"0.080, 0.130, 0.290\"") +
               table_text("rise_transition", kSlews, kLoads, "\"0.030, 0.090, 0.310\", \"0.060, 0.110, 0.340\", "
                                                             "\"0.140, 0.190, 0.420\"") +
               table_text("fall_transition", kSlews, kLoads, "\"0.025, 0.070, 0.260\", \"0.050, 0.095, 0.280\", "
                                                             "\"0.120, 0.160, 0.360\"");
  }
  return "library (models_case) {\n"
         "  delay_model : table_lookup;\n"
         "  time_unit : \"" + time_unit + "\";\n"
         "  capacitive_load_unit (" + load_unit + ");\n"
         "  cell (case_inv) {\n"
         "    pin (A) { direction : input; }\n"
         "    pin (Y) {\n"
         "      direction : output;\n"
         "      timing () {\n"
         "        related_pin : \"A\";\n"
         "        timing_sense : negative_unate;\n" +
         inverter +
         "      }\n"
         "    }\n"
         "  }\n"
         "  cell (case_dff) {\n"
         "    pin (CLK) { direction : input; clock : true; }\n"
         "    pin (Q) {\n"
         "      direction : output;\n"
         "      timing () {\n"
         "        related_pin : \"CLK\";\n"
         "        timing_type : rising_edge;\n" +
         table_text("cell_rise", "0.05, 0.9", "0.005, 0.3", "\"0.210, 0.520\", \"0.260, 0.590\"") +
         table_text("rise_transition", "0.05, 0.9", "0.005, 0.3", "\"0.030, 0.410\", \"0.045, 0.440\"") +
         "      }\n"
         "    }\n"
         "  }\n"
         "}\n";
}

}  // namespace

TEST_CASE("closed forms recover a line and a plane", "[models][closed]") {
  SECTION("two-point") {
    double c1 = 0.004, c2 = 0.21;
    double t1 = 3.1 * c1 + 0.024, t2 = 3.1 * c2 + 0.024;
    TwoPoint closed = two_point(c1, t1, c2, t2, "line");
    CHECK(closed.a1 == tight(3.1));
    CHECK(closed.a2 == tight(0.024));
    TwoPoint solved = two_point_least_squares(c1, t1, c2, t2);
    CHECK(solved.a1 == tight(3.1));
    CHECK(solved.a2 == tight(0.024));
    CHECK(value(closed, 0.1) == tight(0.334));
  }

  SECTION("four-point") {
    double c1 = 0.002, c2 = 0.15, s1 = 0.03, s2 = 1.2;
    double d1 = plane(s1, c1), d2 = plane(s1, c2), d3 = plane(s2, c1), d4 = plane(s2, c2);
    FourPoint closed = four_point(c1, c2, s1, s2, d1, d2, d3, d4, "plane");
    CHECK(closed.k1 == tight(0.013));
    CHECK(closed.k2 == tight(2.7));
    CHECK(closed.k3 == tight(0.41));
    CHECK(closed.k4 == tight(-1.9));
    FourPoint solved = four_point_least_squares(c1, c2, s1, s2, d1, d2, d3, d4);
    CHECK(solved.k1 == tight(0.013));
    CHECK(solved.k2 == tight(2.7));
    CHECK(solved.k3 == tight(0.41));
    CHECK(solved.k4 == tight(-1.9));
    CHECK(value(closed, 0.6, 0.08) == tight(plane(0.6, 0.08)));
    CHECK(cross_check(closed, c1, c2, s1, s2, d1, d2, d3, d4) < 1e-14);
  }
}

TEST_CASE("the cross-check bound", "[models][cross_check]") {
  SECTION("two-point, relative to the largest value") {
    double c1 = 0.004, t1 = 0.05, c2 = 0.21, t2 = 0.7;
    TwoPoint closed = two_point(c1, t1, c2, t2, "arc");

    TwoPoint past = closed;
    past.a2 += 1.01e-9 * 0.7;
    CHECK(cross_check(past, c1, t1, c2, t2) == Approx(1.01e-9).epsilon(1e-5));
    CHECK_THROWS_AS(checked(past, c1, t1, c2, t2, "case_inv A to Y"), ModelError);
    CHECK_THROWS_WITH(checked(past, c1, t1, c2, t2, "case_inv A to Y"),
                      ContainsSubstring("case_inv A to Y") && ContainsSubstring("closed form a1 =") &&
                          ContainsSubstring("Eigen a1 ="));

    TwoPoint under = closed;
    under.a2 += 0.99e-9 * 0.7;
    CHECK(cross_check(under, c1, t1, c2, t2) == Approx(0.99e-9).epsilon(1e-5));
    CHECK(checked(under, c1, t1, c2, t2, "case_inv A to Y").a2 == under.a2);
  }

  SECTION("four-point, relative to the largest value") {
    double c1 = 0.002, c2 = 0.15, s1 = 0.03, s2 = 1.2;
    double d1 = plane(s1, c1), d2 = plane(s1, c2), d3 = plane(s2, c1), d4 = plane(s2, c2);
    double largest = std::max({std::abs(d1), std::abs(d2), std::abs(d3), std::abs(d4)});
    FourPoint closed = four_point(c1, c2, s1, s2, d1, d2, d3, d4, "arc");

    FourPoint past = closed;
    past.k1 += 1.01e-9 * largest;
    CHECK_THROWS_WITH(checked(past, c1, c2, s1, s2, d1, d2, d3, d4, "case_inv A to Y"),
                      ContainsSubstring("case_inv A to Y") && ContainsSubstring("closed form k1 =") &&
                          ContainsSubstring("Eigen k1 ="));

    FourPoint under = closed;
    under.k1 += 0.99e-9 * largest;
    CHECK_NOTHROW(checked(under, c1, c2, s1, s2, d1, d2, d3, d4, "case_inv A to Y"));
  }

  SECTION("all values zero: the absolute difference") {
    TwoPoint past{0.0, 1.01e-9};
    TwoPoint under{0.0, 0.99e-9};
    CHECK(cross_check(past, 0.01, 0.0, 0.2, 0.0) == Approx(1.01e-9));
    CHECK_THROWS_AS(checked(past, 0.01, 0.0, 0.2, 0.0, "zero arc"), ModelError);
    CHECK_NOTHROW(checked(under, 0.01, 0.0, 0.2, 0.0, "zero arc"));
  }
}

TEST_CASE("singular points and garbled tables throw naming the arc", "[models][errors]") {
  CHECK_THROWS_WITH(two_point(0.05, 0.1, 0.05, 0.2, "case_inv A to Y cell_rise"),
                    ContainsSubstring("case_inv A to Y cell_rise") && ContainsSubstring("loads"));
  CHECK_THROWS_WITH(four_point(0.01, 0.01, 0.1, 0.5, 0.1, 0.2, 0.3, 0.4, "case_inv A to Y cell_fall"),
                    ContainsSubstring("case_inv A to Y cell_fall") && ContainsSubstring("loads"));
  CHECK_THROWS_WITH(four_point(0.01, 0.2, 0.5, 0.5, 0.1, 0.2, 0.3, 0.4, "case_inv A to Y cell_fall"),
                    ContainsSubstring("case_inv A to Y cell_fall") && ContainsSubstring("slews"));

  sm::table::Table nan_value = uneven_table();
  nan_value.values[4] = std::numeric_limits<double>::quiet_NaN();
  CHECK_THROWS_WITH(fit_table(nan_value, "nan arc"), ContainsSubstring("nan arc") && ContainsSubstring("not finite"));

  sm::table::Table repeated_load = uneven_table();
  repeated_load.index_2 = {0.01, 0.01, 0.2};
  CHECK_THROWS_WITH(fit_table(repeated_load, "repeated arc"),
                    ContainsSubstring("repeated arc") && ContainsSubstring("index_2 is not strictly increasing"));

  sm::table::Table one_slew;
  one_slew.index_1 = {0.1};
  one_slew.index_2 = {0.01, 0.05, 0.2};
  one_slew.values = {0.02, 0.05, 0.14};
  CHECK_THROWS_WITH(fit_table(one_slew, "narrow arc"),
                    ContainsSubstring("narrow arc") && ContainsSubstring("index_1 has 1 points"));

  sm::table::Table short_values = uneven_table();
  short_values.values.pop_back();
  CHECK_THROWS_WITH(fit_table(short_values, "short arc"), ContainsSubstring("short arc"));
}

TEST_CASE("a garbled library throws naming the cell, pin and related pin", "[models][library][errors]") {
  // the inverter's timing group without any table
  std::string no_table = library_text("1ns", "1, pf", "        timing_type : combinational;\n");
  CHECK_THROWS_WITH(fit_library(sm::liberty::parse_text(no_table, "no_table.lib")),
                    ContainsSubstring("no_table.lib") && ContainsSubstring("cell case_inv pin Y related_pin A") &&
                        ContainsSubstring("holds no delay or slew table"));

  std::string empty = "library (empty_case) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n}\n";
  CHECK_THROWS_WITH(fit_library(sm::liberty::parse_text(empty, "empty.lib")),
                    ContainsSubstring("empty.lib: library empty_case") &&
                        ContainsSubstring("holds no delay or slew table"));

  std::string no_index = library_text(
      "1ns", "1, pf", "        cell_rise (tmpl) {\n          index_1 (\"0.1, 0.5\");\n          values (\"1, 2\");\n        }\n");
  CHECK_THROWS_WITH(fit_library(sm::liberty::parse_text(no_index, "no_index.lib")),
                    ContainsSubstring("cell case_inv pin Y related_pin A") && ContainsSubstring("cell_rise") &&
                        ContainsSubstring("no index_2"));

  std::string falling = library_text("1ns", "1, pf",
                                     table_text("cell_rise", kSlews, "0.01, 0.2, 0.05",
                                                "\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\""));
  CHECK_THROWS_WITH(fit_library(sm::liberty::parse_text(falling, "falling.lib")),
                    ContainsSubstring("cell case_inv pin Y related_pin A") &&
                        ContainsSubstring("index_2 is not strictly increasing"));

  std::string unrelated = library_text();
  unrelated.replace(unrelated.find("related_pin : \"A\";"), std::string("related_pin : \"A\";").size(), "");
  CHECK_THROWS_WITH(fit_library(sm::liberty::parse_text(unrelated, "unrelated.lib")),
                    ContainsSubstring("cell case_inv pin Y") && ContainsSubstring("has no related_pin"));
}

TEST_CASE("the per-cell four-point model is the table's bilinear interpolation", "[models][cell]") {
  sm::table::Table table = uneven_table();
  TableFits fits = fit_table(table, "uneven");
  REQUIRE(count_model(fits, "four_point_cell") == 4);

  // off the grid in both axes, in the first and in the last interval of each
  for (double slew : {0.27, 0.9, 1.21}) {
    for (double load : {0.033, 0.11, 0.187}) {
      CHECK(predict(fits, "four_point_cell", slew, load) == tight(sm::table::interpolate(table, slew, load)));
      CHECK(predict(fits, "two_point_pair", slew, load) == tight(sm::table::interpolate(table, slew, load)));
    }
  }

  const Fit &last = fits.fits.back();
  REQUIRE(last.model == "four_point_cell");
  CHECK(last.slew_index == 1);
  CHECK(last.load_index == 1);
  CHECK(last.slew_low == 0.5);
  CHECK(last.slew_high == 1.3);
  CHECK(last.load_low == 0.05);
  CHECK(last.load_high == 0.2);
  CHECK(value(last.four, 1.1, 0.15) == tight(sm::table::interpolate(table, 1.1, 0.15)));
  CHECK(value(last.four, 1.3, 0.2) == tight(0.330));
}

TEST_CASE("whole-range fits at the grid points they did not use", "[models][grid]") {
  SECTION("a plane has no error") {
    sm::table::Table table;
    table.index_1 = {0.03, 0.2, 0.6, 1.2};
    table.index_2 = {0.002, 0.02, 0.07, 0.15};
    for (double slew : table.index_1)
      for (double load : table.index_2) table.values.push_back(plane(slew, load));
    TableFits fits = fit_table(table, "plane");

    CHECK(fits.errors.size() == 4 * 2 + 16 - 4);
    for (const GridError &error : fits.errors) CHECK(std::abs(error.predicted - error.table) < 1e-14);
  }

  SECTION("an uneven table has the hand-computed error") {
    TableFits fits = fit_table(uneven_table(), "uneven");
    CHECK(fits.errors.size() == 3 + 5);

    // corners at u = 0.04 / 0.19 and t = 0.4 / 1.2: rows 0.86 / 19 and 2.67 / 19, then (2 * 0.86 + 2.67) / 57
    const GridError *four = find_error(fits, "four_point", 0.5, 0.05);
    REQUIRE(four);
    CHECK(four->predicted == tight(4.39 / 57));
    CHECK(four->table == 0.085);

    // line through (0.01, 0.040) and (0.2, 0.200) at 0.05 pF
    const GridError *two = find_error(fits, "two_point", 0.5, 0.05);
    REQUIRE(two);
    CHECK(two->predicted == tight(1.4 / 19));
    CHECK(two->table == 0.085);

    CHECK_FALSE(find_error(fits, "four_point", 0.1, 0.01));
    CHECK_FALSE(find_error(fits, "two_point", 0.5, 0.2));
  }
}

TEST_CASE("predict interpolates the two-point fits in slew", "[models][predict]") {
  TableFits fits = fit_table(uneven_table(), "uneven");
  REQUIRE(count_model(fits, "two_point") == 3);
  REQUIRE(count_model(fits, "two_point_pair") == 6);
  REQUIRE(count_model(fits, "four_point") == 1);

  // at 0.1 pF the lines of slews 0.1 and 0.5 give 0.0146 / 0.19 and 0.022 / 0.19, halfway between them at 0.3 ns
  CHECK(predict(fits, "two_point", 0.3, 0.1) == tight(0.0366 / 0.38));

  // the pair of loads 0.05 and 0.2 gives 0.080 and 0.085 + 0.115 / 3
  CHECK(predict(fits, "two_point_pair", 0.3, 0.1) == tight((0.080 + 0.085 + 0.115 / 3) / 2));

  CHECK(predict(fits, "four_point", 1.3, 0.2) == tight(0.330));
  CHECK(predict(fits, "two_point", 1.3, 0.01) == tight(0.090));

  CHECK_THROWS_WITH(predict(fits, "two_point", 1.31, 0.1), ContainsSubstring("outside the table"));
  CHECK_THROWS_WITH(predict(fits, "two_point", 0.3, 0.009), ContainsSubstring("outside the table"));
  CHECK_THROWS_WITH(predict(fits, "four_point_cell", 0.09, 0.1), ContainsSubstring("outside the table"));
  CHECK_THROWS_WITH(predict(fits, "three_point", 0.3, 0.1), ContainsSubstring("unknown model"));
}

TEST_CASE("summaries per arc class and model", "[models][summary]") {
  // relative errors 0.04, 0.02, 0.03, 0.01; absolute errors 0.004, 0.02, 0.015, 0.0025 ns
  std::vector<ErrorRow> delay = {{"combinational delay", "two_point", 0.104, 0.1},
                                 {"combinational delay", "two_point", 1.02, 1.0},
                                 {"combinational delay", "two_point", 0.485, 0.5},
                                 {"combinational delay", "two_point", 0.2475, 0.25}};
  // relative errors 0.2, 0.05, 0.1
  std::vector<ErrorRow> slew = {{"combinational slew", "four_point", 0.12, 0.1},
                                {"combinational slew", "four_point", 0.19, 0.2},
                                {"combinational slew", "four_point", 0.33, 0.3}};

  for (bool reversed : {false, true}) {
    std::vector<ErrorRow> rows;
    for (std::size_t k = 0; k < 4; ++k) {
      if (k < 3) rows.push_back(slew[k]);
      rows.push_back(delay[k]);
    }
    if (reversed) std::reverse(rows.begin(), rows.end());

    // slew rows come first, reversed a delay row does
    std::vector<Summary> summaries = summarise(rows);
    REQUIRE(summaries.size() == 2);
    const Summary &first = summaries[reversed ? 0 : 1];
    const Summary &second = summaries[reversed ? 1 : 0];

    CHECK(first.arc_class == "combinational delay");
    CHECK(first.model == "two_point");
    CHECK(first.count == 4);
    CHECK(first.median == Approx(0.025));
    CHECK(first.worst == Approx(0.04));
    CHECK(first.worst_ns == Approx(0.02));

    CHECK(second.arc_class == "combinational slew");
    CHECK(second.model == "four_point");
    CHECK(second.count == 3);
    CHECK(second.median == Approx(0.1));
    CHECK(second.worst == Approx(0.2));
    CHECK(second.worst_ns == Approx(0.03));
  }

  CHECK(summarise({}).empty());
  CHECK_THROWS_WITH(summarise({delay[0], {"combinational delay", "four_point", 0.01, 0.0}}),
                    ContainsSubstring("combinational delay, four_point") && ContainsSubstring("reference is 0"));
}

TEST_CASE("a whole library", "[models][library]") {
  std::vector<ArcTable> arcs = fit_library(sm::liberty::parse_text(library_text(), "models_case.lib"));
  REQUIRE(arcs.size() == 6);

  std::vector<std::string> classes;
  for (const ArcTable &arc : arcs) classes.push_back(arc.arc_class());
  CHECK(classes == std::vector<std::string>{"combinational delay", "combinational delay", "combinational slew",
                                            "combinational slew", "rising_edge delay", "rising_edge slew"});
  CHECK(arcs[4].cell == "case_dff");
  CHECK(arcs[4].output == "Q");
  CHECK(arcs[4].related_pin == "CLK");
  CHECK(arcs[4].figure == "cell_rise");

  // 3 by 3: 3 + 6 + 1 + 4 fits, 2 by 2: 2 + 2 + 1 + 1
  std::size_t count = 0;
  for (const ArcTable &arc : arcs) count += arc.fits.fits.size();
  CHECK(arcs[0].fits.fits.size() == 14);
  CHECK(arcs[5].fits.fits.size() == 6);
  CHECK(count == 4 * 14 + 2 * 6);

  std::vector<ErrorRow> rows = error_rows(arcs);
  CHECK(rows.size() == 4 * 8);
  CHECK(rows.front().arc_class == "combinational delay");
  CHECK(rows.front().model == "two_point");
  CHECK(rows.back().arc_class == "combinational slew");
  CHECK(rows.back().model == "four_point");

  std::string csv = coefficients_csv(arcs);
  std::istringstream lines(csv);
  std::string header, first;
  std::getline(lines, header);
  std::getline(lines, first);
  CHECK(header ==
        "cell,output,related_pin,timing_type,timing_sense,when,figure,model,slew_low,slew_high,load_low,load_high,"
        "a1_ns_per_pf,a2_ns,k1_ns,k2_ns_per_pf,k3,k4_per_pf");

  // a1 = 0.12 / 0.19, a2 = (0.020 * 0.2 - 0.140 * 0.01) / 0.19
  CHECK(first == "case_inv,Y,A,combinational,negative_unate,,cell_rise,two_point,0.1,0.1,0.01,0.2,0.631578947,0.0136842105,,,,");
  CHECK(static_cast<std::size_t>(std::count(csv.begin(), csv.end(), '\n')) == 1 + count);

  std::string four_row = "case_dff,Q,CLK,rising_edge,,,cell_rise,four_point,0.05,0.9,0.005,0.3,,,";
  CHECK(csv.find(four_row) != std::string::npos);
}

TEST_CASE("a library in other units throws", "[models][library][errors]") {
  CHECK_THROWS_WITH(fit_library(sm::liberty::parse_text(library_text("1ps"), "ps.lib")),
                    ContainsSubstring("ps.lib: library models_case") && ContainsSubstring("time_unit") &&
                        ContainsSubstring("1ps"));
  CHECK_THROWS_WITH(fit_library(sm::liberty::parse_text(library_text("1ns", "1, ff"), "ff.lib")),
                    ContainsSubstring("ff.lib: library models_case") && ContainsSubstring("capacitive_load_unit"));
  CHECK_THROWS_WITH(fit_library(sm::liberty::parse_text(library_text("1ns", "1000, ff"), "ff.lib")),
                    ContainsSubstring("capacitive_load_unit"));
  CHECK_NOTHROW(fit_library(sm::liberty::parse_text(library_text("1ns", "1.0000000000, \"pf\""), "long.lib")));
}

TEST_CASE("a scalar table holds no model, as a disable arc's transitions", "[models][library]") {
  std::string disable = table_text("cell_rise", kSlews, kLoads, "\"0.020, 0.050, 0.140\", \"0.040, 0.085, 0.200\", "
                                                                "\"0.090, 0.150, 0.330\"") +
                        table_text("cell_fall", kSlews, kLoads, "\"0.015, 0.040, 0.120\", \"0.035, 0.070, 0.170\", "
                                                                "\"0.080, 0.130, 0.290\"") +
                        "        rise_transition (\"scalar\") { values(\"0\"); }\n"
                        "        fall_transition (\"scalar\") { values(\"0\"); }\n";
  auto arcs = fit_library(sm::liberty::parse_text(library_text("1ns", "1, pf", disable), "scalar.lib"));
  std::vector<std::string> figures;
  for (const ArcTable &arc : arcs)
    if (arc.cell == "case_inv") figures.push_back(arc.figure);
  CHECK(figures == std::vector<std::string>{"cell_rise", "cell_fall"});
}
