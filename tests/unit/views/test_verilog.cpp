#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

#include "arcs/arcs.hpp"
#include "char/library.hpp"
#include "liberty/liberty.hpp"
#include "views/verilog.hpp"

using Catch::Matchers::ContainsSubstring;
using sm::character::SpecError;
namespace fs = std::filesystem;

namespace {

const std::string source_dir = SM_SOURCE_DIR;

std::string read_text(const fs::path &path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) FAIL("cannot read " << path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

sm::character::CellSpec nand(const std::string &function) {
  sm::character::CellSpec cell;
  cell.name = "sm_nand2_1";
  cell.inputs = {"A", "B"};
  cell.outputs = {"Y"};
  cell.functions = {{"Y", function}};
  return cell;
}

std::string model_of(const std::vector<sm::views::Model> &models, const std::string &cell) {
  for (const auto &model : models)
    if (model.cell == cell) return model.text;
  FAIL("no model of " << cell);
  return {};
}

struct Row {
  std::map<std::string, bool> inputs, outputs;
};

bool bit(const std::string &value, const std::string &line) {
  if (value == "1'0") return false;
  if (value == "1'1") return true;
  FAIL("unparsed value '" << value << "' in yosys line: " << line);
  return false;
}

// yosys eval -table of one module; every line of its report must parse
std::vector<Row> yosys_table(const std::string &text, const std::string &module, const std::vector<std::string> &inputs) {
  fs::path folder = fs::path(SM_BINARY_DIR) / "views_test" / module;
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::ofstream(folder / "model.v") << text;

  std::string signals;
  for (const auto &input : inputs) signals += (signals.empty() ? "" : ",") + input;
  std::string command = "cd '" + folder.string() + "' && yosys -q -p 'read_verilog model.v; tee -q -o table.txt eval -table " +
                        signals + " " + module + "' > yosys.out 2>&1";
  int status = std::system(command.c_str());
  INFO(read_text(folder / "yosys.out"));
  REQUIRE(status == 0);

  std::istringstream report(read_text(folder / "table.txt"));
  static const std::regex pass_title("[0-9]+\\. Executing EVAL pass.*");
  static const std::regex rule(" *-+( +-+)* *\\| *-+( +-+)* *");
  std::vector<std::string> input_names, output_names;
  std::vector<Row> rows;
  for (std::string line; std::getline(report, line);) {
    if (line.find_first_not_of(' ') == std::string::npos || std::regex_match(line, pass_title) ||
        std::regex_match(line, rule))
      continue;
    auto bar = line.find('|');
    if (bar == std::string::npos) FAIL("unparsed yosys line: " << line);
    std::istringstream left(line.substr(0, bar)), right(line.substr(bar + 1));
    std::vector<std::string> left_words, right_words;
    for (std::string word; left >> word;) left_words.push_back(word);
    for (std::string word; right >> word;) right_words.push_back(word);

    // header
    if (input_names.empty()) {
      for (auto &word : left_words) input_names.push_back(word.substr(word[0] == '\\'));
      for (auto &word : right_words) output_names.push_back(word.substr(word[0] == '\\'));
      REQUIRE(input_names == inputs);
      continue;
    }

    if (left_words.size() != input_names.size() || right_words.size() != output_names.size())
      FAIL("unparsed yosys line: " << line);
    Row row;
    for (std::size_t i = 0; i < left_words.size(); ++i) row.inputs[input_names[i]] = bit(left_words[i], line);
    for (std::size_t i = 0; i < right_words.size(); ++i) row.outputs[output_names[i]] = bit(right_words[i], line);
    rows.push_back(row);
  }
  return rows;
}

// the model against the function on every input vector
void check_model(const sm::character::CellSpec &cell, const std::string &text) {
  auto rows = yosys_table(text, cell.name, cell.inputs);
  REQUIRE(rows.size() == (1u << cell.inputs.size()));
  std::set<std::map<std::string, bool>> vectors;
  for (const auto &row : rows) {
    vectors.insert(row.inputs);
    REQUIRE(row.outputs.size() == cell.outputs.size());
    for (const auto &output : cell.outputs) {
      bool expected = sm::arcs::evaluate(sm::arcs::parse(cell.functions.at(output)), row.inputs);
      sm::arcs::SideState vector;
      vector.others = row.inputs;
      INFO(cell.name << " " << output << " at " << vector.label());
      CHECK(row.outputs.at(output) == expected);
    }
  }
  CHECK(vectors.size() == rows.size());
}

}  // namespace

TEST_CASE("a model declares the cell's pins in order and assigns each output its function") {
  auto library = sm::character::read_library(source_dir + "/tests/cases/views/mux.toml");
  auto models = sm::views::own_models(library, "tests/cases/views/mux.toml");
  CHECK(model_of(models, "sm_mux2_1") ==
        "// generated by smviews verilog from tests/cases/views/mux.toml; edit the cell's function there\n"
        "module sm_mux2_1 (A0, A1, S, X);\n"
        "  input A0;\n"
        "  input A1;\n"
        "  input S;\n"
        "  output X;\n"
        "  assign X = (A0 & ~S) | (A1 & S);\n"
        "endmodule\n");
}

TEST_CASE("a garbled function fails and names the cell") {
  CHECK_THROWS_WITH(sm::views::verilog_model(nand("!(A&B"), sm::views::twin_origin()),
                    ContainsSubstring("sm_nand2_1") && ContainsSubstring("output Y"));
  CHECK_THROWS_AS(sm::views::verilog_model(nand("!(A&&B)"), sm::views::twin_origin()), SpecError);
  CHECK_THROWS_WITH(sm::views::verilog_model(nand("!(A&C)"), sm::views::twin_origin()),
                    ContainsSubstring("sm_nand2_1") && ContainsSubstring("reads C"));
  CHECK_NOTHROW(sm::views::verilog_model(nand("!(A&B)"), sm::views::twin_origin()));

  auto no_function = nand("!(A&B)");
  no_function.functions.clear();
  CHECK_THROWS_WITH(sm::views::verilog_model(no_function, sm::views::twin_origin()), ContainsSubstring("sm_nand2_1"));

  nlohmann::json twins = {{"sky130_fd_sc_hd__nand2_1",
                           {{"area", 3.75}, {"inputs", {"A", "B"}}, {"functions", {{"Y", "!(A&B)|"}}}, {"timing", nlohmann::json::array()}}}};
  CHECK_THROWS_WITH(sm::views::twin_models(twins, {"sky130_fd_sc_hd__nand2_1"}),
                    ContainsSubstring("sky130_fd_sc_hd__nand2_1"));
  CHECK_THROWS_WITH(sm::views::twin_models(twins, {"sky130_fd_sc_hd__inv_2"}), ContainsSubstring("sky130_fd_sc_hd__inv_2"));

  // a description without the kit's timing groups fails, because the twin's arcs follow them
  twins["sky130_fd_sc_hd__nand2_1"].erase("timing");
  CHECK_THROWS_WITH(sm::views::twin_models(twins, {"sky130_fd_sc_hd__nand2_1"}), ContainsSubstring("no timing groups"));

  CHECK_THROWS_WITH(sm::character::read_library(source_dir + "/tests/cases/char/garbled_function.toml"),
                    ContainsSubstring("sm_bad_1"));
}

TEST_CASE("a name that Verilog cannot take fails and names the cell") {
  auto cell = nand("!(A&B)");
  cell.inputs = {"A", "B[0]"};
  cell.functions = {{"Y", "!A"}};
  CHECK_THROWS_WITH(sm::views::verilog_model(cell, sm::views::twin_origin()),
                    ContainsSubstring("sm_nand2_1") && ContainsSubstring("B[0]"));
}

TEST_CASE("yosys evaluates the inverter's and the mux's models as their functions on every input vector") {
  auto library = sm::character::read_library(source_dir + "/tests/cases/views/mux.toml");
  auto models = sm::views::own_models(library, "tests/cases/views/mux.toml");
  for (const auto &cell : library.own) {
    INFO(cell.name);
    check_model(cell, model_of(models, cell.name));
  }

  // a model that differs from its function on one vector is caught
  auto cell = library.own.back();
  REQUIRE(cell.name == "sm_mux2_1");
  auto wrong = model_of(models, cell.name);
  wrong.replace(wrong.find("(A1 & S)"), 8, "(A1 & A0)");
  auto rows = yosys_table(wrong, cell.name, cell.inputs);
  int differences = 0;
  for (const auto &row : rows)
    differences += row.outputs.at("X") != sm::arcs::evaluate(sm::arcs::parse(cell.functions.at("X")), row.inputs);
  CHECK(differences == 1);
}

TEST_CASE("the committed models are what the generator writes now") {
  const char *pdk_root = std::getenv("PDK_ROOT");
  if (!pdk_root || !*pdk_root) FAIL("PDK_ROOT is not set, so the twins' functions cannot be read");
  auto kit_path = sm::liberty::kit_liberty_path("sky130hd", "tt_025C_1v80", pdk_root);
  auto models = sm::views::verilog_models("cells/library.toml", kit_path,
                                          {"lib/sm_cells__tt_025C_1v80.lib", "lib/sm_twins__tt_025C_1v80.lib"});

  std::set<std::string> written, committed;
  for (const auto &model : models) {
    written.insert(model.cell + ".v");
    INFO("verilog/" << model.cell << ".v; remake it with smviews verilog");
    CHECK(read_text(fs::path(source_dir) / "verilog" / (model.cell + ".v")) == model.text);
  }
  for (const auto &entry : fs::directory_iterator(fs::path(source_dir) / "verilog"))
    if (entry.path().extension() == ".v") committed.insert(entry.path().filename().string());
  CHECK(committed == written);
}

namespace {

// the specify lines of a committed model: condition text ("" or "ifnone"), path, rise and fall
struct SpecifyLine {
  std::string condition, related_pin, output;
  double rise = 0, fall = 0;
};

std::vector<SpecifyLine> specify_lines(const std::string &text) {
  static const std::regex line_form(
      " *(if \\((.*)\\) |ifnone )?\\((\\w+) => (\\w+)\\) = \\(([-0-9.e]+), ([-0-9.e]+)\\);");
  std::vector<SpecifyLine> out;
  auto start = text.find("  specify\n"), end = text.find("  endspecify\n");
  if (start == std::string::npos || end == std::string::npos) return out;
  std::istringstream block(text.substr(start + 10, end - start - 10));
  for (std::string line; std::getline(block, line);) {
    std::smatch match;
    if (!std::regex_match(line, match, line_form)) FAIL("unparsed specify line: " << line);
    out.push_back({match[1].str().rfind("ifnone", 0) == 0 ? "ifnone" : match[2].str(), match[3], match[4],
                   std::stod(match[5]), std::stod(match[6])});
  }
  return out;
}

// cell_rise and cell_fall at the first slew and load of the group that the test names
std::pair<double, double> first_entries(const sm::liberty::Group &library, const std::string &cell,
                                        const std::string &related_pin, const std::string &sense, const std::string &when) {
  auto pin = library.group("cell", cell)->group("pin", cell.find("mux2") != std::string::npos ? "X" : "Y");
  for (const auto *timing : pin->groups_of("timing")) {
    auto text = [&](const char *name) {
      auto attribute = timing->attribute(name);
      return attribute ? attribute->values.at(0) : std::string();
    };
    if (text("related_pin") == related_pin && text("timing_sense") == sense && text("when") == when)
      return {sm::liberty::read_table(*timing->group("cell_rise")).at(0, 0),
              sm::liberty::read_table(*timing->group("cell_fall")).at(0, 0)};
  }
  FAIL("no timing group of " << related_pin << " " << sense << " when '" << when << "' in " << cell);
  return {};
}

}  // namespace

TEST_CASE("each committed Verilog delay is the first entry of its arc's tt table") {
  auto own = sm::liberty::parse_file(source_dir + "/lib/sm_cells__tt_025C_1v80.lib");
  auto twins = sm::liberty::parse_file(source_dir + "/lib/sm_twins__tt_025C_1v80.lib");

  // the mux, whose select has conditional arcs beside its default arc
  auto lines = specify_lines(read_text(fs::path(source_dir) / "verilog" / "sm_mux2_1.v"));
  REQUIRE(lines.size() == 5);
  const std::vector<std::tuple<std::string, std::string, std::string, std::string>> own_expected = {
      {"", "A0", "positive_unate", ""},
      {"", "A1", "positive_unate", ""},
      {"~A0 & A1", "S", "positive_unate", "!A0&A1"},
      {"A0 & ~A1", "S", "negative_unate", "A0&!A1"},
      {"ifnone", "S", "non_unate", ""}};
  for (std::size_t k = 0; k < lines.size(); ++k) {
    auto [condition, pin, sense, when] = own_expected[k];
    INFO("sm_mux2_1 line " << k);
    CHECK(lines[k].condition == condition);
    CHECK(lines[k].related_pin == pin);
    auto [rise, fall] = first_entries(own, "sm_mux2_1", pin, sense, when);
    CHECK(lines[k].rise == Catch::Approx(rise).epsilon(1e-5));
    CHECK(lines[k].fall == Catch::Approx(fall).epsilon(1e-5));
  }

  // the twin's select, timed by sense as the kit times it
  lines = specify_lines(read_text(fs::path(source_dir) / "verilog" / "sky130_fd_sc_hd__mux2_1.v"));
  REQUIRE(lines.size() == 4);
  CHECK(lines[2].condition == "~A0 & A1");
  auto [rise, fall] = first_entries(twins, "sky130_fd_sc_hd__mux2_1", "S", "positive_unate", "");
  CHECK(lines[2].rise == Catch::Approx(rise).epsilon(1e-5));
  CHECK(lines[2].fall == Catch::Approx(fall).epsilon(1e-5));
  CHECK(lines[3].condition == "A0 & ~A1");
  auto falling = first_entries(twins, "sky130_fd_sc_hd__mux2_1", "S", "negative_unate", "");
  CHECK(lines[3].rise == Catch::Approx(falling.first).epsilon(1e-5));
  CHECK(lines[3].fall == Catch::Approx(falling.second).epsilon(1e-5));

  // the inverter, whose rise and fall differ
  lines = specify_lines(read_text(fs::path(source_dir) / "verilog" / "sm_inv_2.v"));
  REQUIRE(lines.size() == 1);
  auto inverter = first_entries(own, "sm_inv_2", "A", "negative_unate", "");
  REQUIRE(inverter.first != inverter.second);
  CHECK(lines[0].rise == Catch::Approx(inverter.first).epsilon(1e-5));
  CHECK(lines[0].fall == Catch::Approx(inverter.second).epsilon(1e-5));
}

TEST_CASE("a cell or arc that the library lacks fails and names it") {
  auto library = sm::character::read_library(source_dir + "/cells/library.toml");
  auto own = sm::liberty::parse_file(source_dir + "/lib/sm_cells__tt_025C_1v80.lib");
  auto mux = library.own.at(3);
  REQUIRE(mux.name == "sm_mux2_1");
  CHECK_NOTHROW(sm::views::path_delays(mux, own));

  auto renamed = mux;
  renamed.name = "sm_mux2_2";
  CHECK_THROWS_WITH(sm::views::path_delays(renamed, own), ContainsSubstring("sm_mux2_2"));
  CHECK_THROWS_WITH(sm::views::own_models(library, "cells/library.toml", {sm::liberty::parse_file(
                                                                              source_dir + "/lib/sm_twins__tt_025C_1v80.lib")}),
                    ContainsSubstring("sm_inv_2"));

  // a when condition that no timing group carries
  auto other = mux;
  other.conditions["S"] = {"!A0&A1"};
  CHECK_NOTHROW(sm::views::path_delays(other, own));
  other.conditions["A0"] = {"A1&!S"};
  CHECK_THROWS_WITH(sm::views::path_delays(other, own), ContainsSubstring("A0 to X when A1&!S"));
}

TEST_CASE("a three-state output floats while disabled and takes six delays from its enable pin") {
  sm::character::CellSpec cell;
  cell.name = "sm_tbuf_4";
  cell.inputs = {"A", "EN"};
  cell.outputs = {"Z"};
  cell.functions = {{"Z", "A"}};
  cell.three_states = {{"Z", "!EN"}};

  // made-up 1 by 1 tables, every value different
  auto table = [](const char *name, double value) {
    return std::string(name) + " (\"t\") { index_1(\"0.01\"); index_2(\"0.001\"); values(\"" + std::to_string(value) + "\"); } ";
  };
  auto group = [&](const std::string &pin, const std::string &sense, const std::string &type, double rise, double fall) {
    return "timing () { related_pin : \"" + pin + "\"; timing_sense : \"" + sense + "\"; timing_type : \"" + type +
           "\"; " + table("cell_rise", rise) + table("cell_fall", fall) + "} ";
  };
  auto text = "library (\"made_up\") { time_unit : \"1ns\"; cell (\"sm_tbuf_4\") { pin (\"Z\") { " +
              group("A", "positive_unate", "combinational", 0.1, 0.2) +
              group("EN", "positive_unate", "three_state_enable", 0.3, 0.4) +
              group("EN", "negative_unate", "three_state_disable", 0.05, 0.06) + "} } }";
  auto library = sm::liberty::parse_text(text, "made_up");
  auto paths = sm::views::path_delays(cell, library);
  REQUIRE(paths.size() == 2);
  CHECK(paths[0].three_state.empty());
  CHECK(paths[0].condition.empty());
  CHECK_FALSE(paths[0].otherwise);
  REQUIRE(paths[1].three_state.size() == 6);
  CHECK(paths[1].three_state == std::vector<double>{0.3, 0.4, 0.05, 0.3, 0.06, 0.4});

  auto model = sm::views::verilog_model(cell, sm::views::twin_origin(), paths);
  CHECK_THAT(model, ContainsSubstring("assign Z = (~EN) ? 1'bz : (A);"));
  CHECK_THAT(model, ContainsSubstring("(EN => Z) = (0.3, 0.4, 0.05, 0.3, 0.06, 0.4);"));

  // a library that leaves the disable arc out gives the path its two enable delays
  auto partial = "library (\"made_up\") { time_unit : \"1ns\"; cell (\"sm_tbuf_4\") { pin (\"Z\") { " +
                 group("A", "positive_unate", "combinational", 0.1, 0.2) +
                 group("EN", "positive_unate", "three_state_enable", 0.3, 0.4) + "} } }";
  auto enable_only = sm::views::path_delays(cell, sm::liberty::parse_text(partial, "made_up"));
  REQUIRE(enable_only.size() == 2);
  CHECK(enable_only[1].three_state.empty());
  CHECK(enable_only[1].rise == Catch::Approx(0.3));
  CHECK(enable_only[1].fall == Catch::Approx(0.4));

  // without its enable group the path fails
  auto disable_only = "library (\"made_up\") { time_unit : \"1ns\"; cell (\"sm_tbuf_4\") { pin (\"Z\") { " +
                      group("A", "positive_unate", "combinational", 0.1, 0.2) +
                      group("EN", "negative_unate", "three_state_disable", 0.05, 0.06) + "} } }";
  CHECK_THROWS(sm::views::path_delays(cell, sm::liberty::parse_text(disable_only, "made_up")));
}
