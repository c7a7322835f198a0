#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/liberty.hpp"

using namespace sm::liberty;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_path(const std::string &name) { return std::string(SM_SOURCE_DIR) + "/tests/cases/liberty/" + name; }

Conventions case_conventions(const std::string &time_unit, const std::string &load_unit) {
  Group header = parse_file(case_path("header_1ps_ff.lib"));
  Conventions conventions = read_conventions(header, "sky130hd", "tt_025C_1v80", {});
  conventions.time_unit = time_unit;
  conventions.capacitive_load_unit = load_unit;
  return conventions;
}

sm::table::Table make_table(std::vector<double> slews, std::vector<double> loads, double offset) {
  sm::table::Table table{std::move(slews), std::move(loads), {}};
  for (std::size_t i = 0; i < table.index_1.size(); ++i) {
    for (std::size_t j = 0; j < table.index_2.size(); ++j) {
      table.values.push_back(offset + 0.0123456789 * (i + 1) + 0.987654321e-3 * (j + 1) * (i + 2));
    }
  }
  return table;
}

TimingModel make_timing(const std::string &related_pin, const std::vector<double> &slews,
                        const std::vector<double> &loads) {
  TimingModel timing;
  timing.related_pin = related_pin;
  timing.timing_sense = "negative_unate";
  timing.cell_rise = make_table(slews, loads, 0.01);
  timing.cell_fall = make_table(slews, loads, 0.02);
  timing.rise_transition = make_table(slews, loads, 0.03);
  timing.fall_transition = make_table(slews, loads, 0.04);
  return timing;
}

CellModel make_cell(const std::string &name, const std::vector<double> &slews, const std::vector<double> &loads) {
  CellModel cell;
  cell.name = name;
  cell.area = 3.7536;
  cell.inputs.push_back({"A", 0.004642, 0.004276, {}});
  OutputPinModel output;
  output.name = "Y";
  output.function = "(!A)";
  output.max_capacitance = 0.331431;
  output.timing.push_back(make_timing("A", slews, loads));
  cell.outputs.push_back(output);
  return cell;
}

const std::vector<double> kSlews = {0.01, 0.0530, 0.5, 1.5};
const std::vector<double> kLoads = {0.0005, 0.0043, 0.0381, 0.331431};

}  // namespace

TEST_CASE("a written cell reads back with every table value", "[liberty][writer]") {
  Conventions conventions = case_conventions("1ns", "pf");
  CellModel cell = make_cell("case_inv", kSlews, kLoads);
  cell.outputs[0].timing[0].when = "B";
  cell.outputs[0].timing[0].sdf_cond = "B == 1'b1";

  Group group = parse_text(write_cell(cell, conventions), "written");
  REQUIRE(group.type == "cell");
  REQUIRE(group.args[0] == "case_inv");
  CHECK(group.attribute("area")->values[0] == "3.7536");
  CHECK(group.groups_of("pg_pin").size() == 4);
  CHECK(group.group("pg_pin", "VPB")->attribute("pg_type")->values[0] == "nwell");

  const Group *input = group.group("pin", "A");
  REQUIRE(input);
  CHECK(parse_numbers(input->attribute("capacitance")->values[0])[0] == Approx(0.004459));
  CHECK(input->attribute("related_power_pin")->values[0] == "VPWR");

  const Group *output = group.group("pin", "Y");
  REQUIRE(output);
  CHECK(output->attribute("function")->values[0] == "(!A)");
  const Group *timing = output->group("timing");
  REQUIRE(timing);
  CHECK(timing->attribute("timing_sense")->values[0] == "negative_unate");
  CHECK(timing->attribute("when")->values[0] == "B");
  CHECK(timing->attribute("sdf_cond")->values[0] == "B == 1'b1");

  const TimingModel &model = cell.outputs[0].timing[0];
  const std::pair<const char *, const sm::table::Table *> tables[] = {{"cell_rise", &model.cell_rise},
                                                                       {"cell_fall", &model.cell_fall},
                                                                       {"rise_transition", &model.rise_transition},
                                                                       {"fall_transition", &model.fall_transition}};
  for (const auto &[type, expected] : tables) {
    const Group *table_group = timing->group(type);
    REQUIRE(table_group);
    CHECK(table_group->args[0] == "del_1_4_4");
    sm::table::Table table = read_table(*table_group);
    REQUIRE(table.values.size() == expected->values.size());
    CHECK(table.index_1 == expected->index_1);
    CHECK(table.index_2 == expected->index_2);
    for (std::size_t k = 0; k < table.values.size(); ++k) {
      CHECK(table.values[k] == Approx(expected->values[k]).epsilon(1e-9));
    }
  }
}

TEST_CASE("a 1ps and ff header scales values by 1000", "[liberty][writer]") {
  Group header = parse_file(case_path("header_1ps_ff.lib"));
  Conventions conventions = read_conventions(header, "sky130hd", "tt_025C_1v80", {});
  REQUIRE(conventions.time_unit == "1ps");
  REQUIRE(conventions.capacitive_load_unit == "ff");
  CellModel cell = make_cell("case_inv", kSlews, kLoads);

  Group group = parse_text(write_cell(cell, conventions), "written");
  const Group *output = group.group("pin", "Y");
  CHECK(parse_numbers(output->attribute("max_capacitance")->values[0])[0] == Approx(331.431));
  CHECK(parse_numbers(group.group("pin", "A")->attribute("rise_capacitance")->values[0])[0] == Approx(4.642));

  sm::table::Table table = read_table(*output->group("timing")->group("cell_fall"));
  const sm::table::Table &expected = cell.outputs[0].timing[0].cell_fall;
  for (std::size_t i = 0; i < table.index_1.size(); ++i) CHECK(table.index_1[i] == Approx(expected.index_1[i] * 1000));
  for (std::size_t j = 0; j < table.index_2.size(); ++j) CHECK(table.index_2[j] == Approx(expected.index_2[j] * 1000));
  for (std::size_t k = 0; k < table.values.size(); ++k) CHECK(table.values[k] == Approx(expected.values[k] * 1000));

  CHECK_THROWS_WITH(write_cell(cell, case_conventions("1us", "pf")), ContainsSubstring("1us"));
  CHECK_THROWS_WITH(write_cell(cell, case_conventions("1ns", "nf")), ContainsSubstring("nf"));
}

TEST_CASE("a merge with two table shapes writes two templates", "[liberty][writer]") {
  Conventions conventions = case_conventions("1ns", "pf");
  std::string first = write_cell(make_cell("case_inv", kSlews, kLoads), conventions);
  CellModel wide_cell = make_cell("case_inv_wide", {0.01, 0.2, 1.5}, {0.001, 0.01, 0.1, 0.2, 0.3});
  std::string second = write_cell(wide_cell, conventions);

  std::string text = merge_library("case_merged", conventions, {first, second});
  std::string first_line = text.substr(0, text.find('\n'));
  CHECK_THAT(first_line, ContainsSubstring("smchar merge") && ContainsSubstring("case_1ps_ff"));

  Group library = parse_text(text, "merged");
  CHECK(library.args[0] == "case_merged");
  std::vector<std::string> names;
  for (const Group *group : library.groups_of("lu_table_template")) names.push_back(group->args[0]);
  CHECK(names == std::vector<std::string>{"del_1_3_5", "del_1_4_4", "driver_waveform_template"});
  const Group *wide = library.group("lu_table_template", "del_1_3_5");
  CHECK(wide->attribute("index_1")->values[0] == "1, 2, 3");
  CHECK(wide->attribute("index_2")->values[0] == "1, 2, 3, 4, 5");
  CHECK(wide->attribute("variable_1")->values[0] == "input_net_transition");
  CHECK(library.groups_of("cell").size() == 2);
  CHECK(library.attribute("default_operating_conditions")->values[0] == "case_typical");
}

TEST_CASE("the driver waveform is the straight ramp", "[liberty][writer]") {
  Conventions conventions = case_conventions("1ns", "pf");
  std::string first = write_cell(make_cell("case_inv", kSlews, kLoads), conventions);
  std::string second = write_cell(make_cell("case_inv_wide", {0.01, 0.2, 1.5}, {0.001, 0.01}), conventions);
  Group library = parse_text(merge_library("case_merged", conventions, {first, second}), "merged");

  const Group *waveform = library.group("normalized_driver_waveform", "driver_waveform_template");
  REQUIRE(waveform);
  sm::table::Table table = read_table(*waveform);
  CHECK(table.index_1 == std::vector<double>{0.01, 0.053, 0.2, 0.5, 1.5});
  CHECK(table.index_2 == std::vector<double>{0, 0.5, 1});

  // slew 0.5 ns between 20% and 80%: full swing 0.5 / 0.6 ns
  CHECK(table.at(3, 2) == Approx(0.8333333333));
  CHECK(table.at(3, 1) == Approx(0.4166666667));
  CHECK(table.at(3, 0) == 0);

  conventions.slew_upper_threshold_pct_fall = 70;
  CHECK_THROWS_WITH(merge_library("case_merged", conventions, {first}), ContainsSubstring("slew thresholds"));
}

TEST_CASE("a three-state output states its expression and capacitance, and its disable arc drives no slew",
          "[liberty][writer]") {
  Conventions conventions = case_conventions("1ns", "pf");
  CellModel cell = make_cell("sm_tbuf_4", kSlews, kLoads);
  auto &output = cell.outputs.front();
  output.name = "Z";
  output.function = "A";
  output.three_state = "!EN";
  output.rise_capacitance = 0.0051;
  output.fall_capacitance = 0.0053;
  auto disable = make_timing("EN", kSlews, kLoads);
  disable.timing_type = "three_state_disable";
  output.timing.push_back(disable);

  Group group = parse_text(write_cell(cell, conventions), "cell");
  const Group *pin = group.group("pin", "Z");
  REQUIRE(pin);
  CHECK(pin->attribute("three_state")->values.at(0) == "!EN");
  CHECK(std::stod(pin->attribute("capacitance")->values.at(0)) == Approx(0.0052));
  CHECK(std::stod(pin->attribute("rise_capacitance")->values.at(0)) == Approx(0.0051));
  auto timings = pin->groups_of("timing");
  REQUIRE(timings.size() == 2);
  CHECK(timings[1]->attribute("timing_type")->values.at(0) == "three_state_disable");
  CHECK(read_table(*timings[1]->group("cell_rise")).at(1, 2) == Approx(disable.cell_rise.at(1, 2)));
  for (const char *name : {"rise_transition", "fall_transition"}) {
    const Group *scalar = timings[1]->group(name);
    REQUIRE(scalar);
    CHECK(scalar->args.at(0) == "scalar");
    CHECK(scalar->attribute("values")->values.at(0) == "0");
  }

  // the header names the pull, and a three-state cell without one fails
  auto merged = merge_library("sm_cells__tt_025C_1v80", conventions, {write_cell(cell, conventions)}, 100);
  CHECK_THAT(merged, ContainsSubstring("a pull of 100 kohm"));
  CHECK_THROWS_WITH(merge_library("sm_cells__tt_025C_1v80", conventions, {write_cell(cell, conventions)}),
                    ContainsSubstring("needs the pull resistance"));
  output.rise_capacitance = 0;
  CHECK_THROWS(write_cell(cell, conventions));
}
