#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/liberty.hpp"

using namespace sm::liberty;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

Conventions case_conventions(const std::string &time_unit, const std::string &load_unit) {
  Group header = parse_file(std::string(SM_SOURCE_DIR) + "/tests/cases/liberty/header_1ps_ff.lib");
  Conventions conventions = read_conventions(header, "sky130hd", "tt_025C_1v80", {});
  conventions.time_unit = time_unit;
  conventions.capacitive_load_unit = load_unit;
  return conventions;
}

sm::table::Table make_table(double offset) {
  sm::table::Table table{{0.01, 0.1, 1.0}, {0.001, 0.01}, {}};
  for (std::size_t k = 0; k < 6; ++k) table.values.push_back(offset + 0.01 * static_cast<double>(k + 1));
  return table;
}

// four tables whose every value differs
ReceiverModel make_receiver(double offset) {
  ReceiverModel receiver;
  receiver.slews = {0.01, 0.1, 1.0};
  receiver.rise_1 = {0.0030 + offset, 0.0033 + offset, 0.0047 + offset};
  receiver.rise_2 = {0.0040 + offset, 0.0044 + offset, 0.0031 + offset};
  receiver.fall_1 = {0.0029 + offset, 0.0030 + offset, 0.0032 + offset};
  receiver.fall_2 = {0.0035 + offset, 0.0045 + offset, 0.0048 + offset};
  return receiver;
}

CellModel make_cell(bool with_receiver) {
  CellModel cell;
  cell.name = "case_nand";
  cell.area = 3.7536;
  for (const char *name : {"A", "B"}) {
    InputPinModel input{name, 0.0024, 0.0023, {}};
    if (with_receiver) input.receiver = make_receiver(name[0] == 'A' ? 0 : 0.0001);
    cell.inputs.push_back(input);
  }
  OutputPinModel output;
  output.name = "Y";
  output.function = "!(A&B)";
  output.max_capacitance = 0.3;
  for (const char *related : {"A", "B"}) {
    TimingModel timing;
    timing.related_pin = related;
    timing.timing_sense = "negative_unate";
    timing.cell_rise = make_table(0.01);
    timing.cell_fall = make_table(0.02);
    timing.rise_transition = make_table(0.03);
    timing.fall_transition = make_table(0.04);
    if (with_receiver) timing.receiver = make_receiver(related[0] == 'A' ? 0.0002 : 0.0003);
    output.timing.push_back(timing);
  }
  cell.outputs.push_back(output);
  return cell;
}

void check_same(const ReceiverModel &read, const ReceiverModel &written, double scale) {
  REQUIRE(read.slews.size() == written.slews.size());
  for (std::size_t k = 0; k < written.slews.size(); ++k) {
    CHECK(read.slews[k] == Approx(written.slews[k] * (scale == 1 ? 1 : 1000)));
    CHECK(read.rise_1[k] == Approx(written.rise_1[k] * scale));
    CHECK(read.rise_2[k] == Approx(written.rise_2[k] * scale));
    CHECK(read.fall_1[k] == Approx(written.fall_1[k] * scale));
    CHECK(read.fall_2[k] == Approx(written.fall_2[k] * scale));
  }
}

}  // namespace

TEST_CASE("receiver capacitance is written at pin level and in each timing group, and reads back", "[liberty][receiver]") {
  auto cell = make_cell(true);
  for (auto [time, load, scale] : {std::make_tuple("1ns", "pf", 1.0), std::make_tuple("1ps", "ff", 1000.0)}) {
    Group group = parse_text(write_cell(cell, case_conventions(time, load)), "written");
    for (std::size_t p = 0; p < 2; ++p) {
      const Group *pin = group.group("pin", cell.inputs[p].name);
      REQUIRE(pin);
      const Group *holder = pin->group("receiver_capacitance");
      REQUIRE(holder);
      CHECK(holder->group("receiver_capacitance1_rise")->args.at(0) == "recv_1_3");
      check_same(read_receiver(*holder, "pin"), cell.inputs[p].receiver, scale);
    }
    auto timings = group.group("pin", "Y")->groups_of("timing");
    REQUIRE(timings.size() == 2);
    for (std::size_t t = 0; t < 2; ++t) check_same(read_receiver(*timings[t], "timing"), cell.outputs[0].timing[t].receiver, scale);
  }
}

TEST_CASE("a cell without receiver data writes none", "[liberty][receiver]") {
  auto text = write_cell(make_cell(false), case_conventions("1ns", "pf"));
  CHECK(text.find("receiver_capacitance") == std::string::npos);
}

TEST_CASE("a receiver table that does not fit its slews, holds zero or has slews out of order throws", "[liberty][receiver]") {
  auto conventions = case_conventions("1ns", "pf");
  auto short_table = make_cell(true);
  short_table.inputs[0].receiver.fall_2.pop_back();
  CHECK_THROWS_WITH(write_cell(short_table, conventions), ContainsSubstring("receiver_capacitance2_fall has 2 values for 3 slews"));
  auto zero = make_cell(true);
  zero.outputs[0].timing[1].receiver.rise_1[1] = 0;
  CHECK_THROWS_WITH(write_cell(zero, conventions), ContainsSubstring("arc B to Y receiver_capacitance1_rise holds 0"));
  auto order = make_cell(true);
  order.inputs[1].receiver.slews = {0.1, 0.01, 1.0};
  CHECK_THROWS_WITH(write_cell(order, conventions), ContainsSubstring("pin B receiver capacitance needs rising slews"));
}

TEST_CASE("a merged library with receiver data states its thresholds and template, and one without states none",
          "[liberty][receiver]") {
  auto conventions = case_conventions("1ns", "pf");
  conventions.input_threshold_pct_rise = 40;
  conventions.input_threshold_pct_fall = 60;
  auto with = merge_library("case_lib", conventions, {write_cell(make_cell(true), conventions)});
  CHECK_THAT(with, ContainsSubstring("receiver_capacitance_rise_threshold_pct (\"0, 40, 100\");"));
  CHECK_THAT(with, ContainsSubstring("receiver_capacitance_fall_threshold_pct (\"100, 60, 0\");"));
  auto library = parse_text(with, "merged");
  auto *recv = library.group("lu_table_template", "recv_1_3");
  REQUIRE(recv);
  CHECK(recv->attribute("variable_1")->values.at(0) == "input_net_transition");
  CHECK_FALSE(recv->attribute("variable_2"));

  auto without = merge_library("case_lib", conventions, {write_cell(make_cell(false), conventions)});
  CHECK(without.find("receiver_capacitance") == std::string::npos);
  CHECK(without.find("recv_1_") == std::string::npos);
}

TEST_CASE("a receiver table read back fails when missing, garbled or of another index", "[liberty][receiver]") {
  auto table = [](const std::string &name, const std::string &index, const std::string &values) {
    return "    " + name + " (\"recv_1_3\") {\n        index_1(\"" + index + "\");\n        values(\"" + values + "\");\n    }\n";
  };
  auto holder = [&](const std::string &last_values, const std::string &last_index, bool with_last) {
    std::string text = "receiver_capacitance () {\n";
    text += table("receiver_capacitance1_rise", "0.01, 0.1, 1", "0.003, 0.0033, 0.0047");
    text += table("receiver_capacitance1_fall", "0.01, 0.1, 1", "0.0029, 0.003, 0.0032");
    text += table("receiver_capacitance2_rise", "0.01, 0.1, 1", "0.004, 0.0044, 0.0031");
    if (with_last) text += table("receiver_capacitance2_fall", last_index, last_values);
    return parse_text(text + "}\n", "case");
  };
  CHECK(read_receiver(holder("0.0035, 0.0045, 0.0048", "0.01, 0.1, 1", true), "pin A").fall_2.at(2) == Approx(0.0048));
  CHECK_THROWS_WITH(read_receiver(holder("", "", false), "pin A"), ContainsSubstring("pin A has no receiver_capacitance2_fall"));
  CHECK_THROWS_WITH(read_receiver(holder("0.0035, x, 0.0048", "0.01, 0.1, 1", true), "pin A"), ContainsSubstring("x"));
  CHECK_THROWS_WITH(read_receiver(holder("0.0035, 0.0045", "0.01, 0.1, 1", true), "pin A"), ContainsSubstring("2 values for 3 slews"));
  CHECK_THROWS_WITH(read_receiver(holder("0.0035, 0.0045, 0.0048", "0.01, 0.2, 1", true), "pin A"),
                    ContainsSubstring("another slew index"));
  CHECK_THROWS_WITH(read_receiver(holder("0.0035, -0.0045, 0.0048", "0.01, 0.1, 1", true), "pin A"),
                    ContainsSubstring("zero or less"));
  auto two_index = parse_text("t (\"recv_1_3\") {\n index_1(\"1, 2\");\n index_2(\"1\");\n values(\"1, 2\");\n}\n", "case");
  CHECK_THROWS_WITH(read_vector_table(two_index), ContainsSubstring("has an index_2"));
}
