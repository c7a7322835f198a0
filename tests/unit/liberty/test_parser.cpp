#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/liberty.hpp"

using namespace sm::liberty;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_path(const std::string &name) { return std::string(SM_SOURCE_DIR) + "/tests/cases/liberty/" + name; }

}  // namespace

TEST_CASE("parser reads the small case", "[liberty][parser]") {
  Group library = parse_file(case_path("small.lib"));

  REQUIRE(library.type == "library");
  REQUIRE(library.args == std::vector<std::string>{"small_case"});
  REQUIRE(library.line == 2);

  const Attribute *define = library.attribute("define");
  REQUIRE(define);
  CHECK(define->complex);
  CHECK(define->values == std::vector<std::string>{"def_sim_opt", "library", "string"});

  const Attribute *load_unit = library.attribute("capacitive_load_unit");
  REQUIRE(load_unit);
  CHECK(load_unit->values == std::vector<std::string>{"1.0000000000", "pf"});

  CHECK(library.attribute("delay_model")->values[0] == "table_lookup");
  CHECK(library.attribute("time_unit")->values[0] == "1ns");
  CHECK(library.attribute("bus_naming_style")->values[0] == "%s[%d]");
  CHECK(library.attribute("revision")->values[0] == "1.5");
  CHECK(library.attribute("comment")->values[0] == "a // inside quotes");
  CHECK(library.attribute("comment")->line == 11);

  const Group *cell = library.group("cell", "case_buf");
  REQUIRE(cell);
  CHECK(cell->groups_of("pin").size() == 2);
  CHECK(cell->group("pin", "A")->attribute("direction")->values[0] == "input");

  const Group *cell_rise = cell->group("pin", "X")->group("timing")->group("cell_rise");
  REQUIRE(cell_rise);
  CHECK(cell_rise->args[0] == "del_1_2_3");
  sm::table::Table table = read_table(*cell_rise);
  CHECK(table.index_1 == std::vector<double>{0.01, 0.5});
  CHECK(table.index_2 == std::vector<double>{0.001, 0.01, 0.1});
  CHECK(table.values == std::vector<double>{1, 2, 3, 4, 5, 6});

  const Group *statetable = library.group("statetable");
  REQUIRE(statetable);
  CHECK(statetable->args == std::vector<std::string>{"CLK GATE", "M0"});
  CHECK_THAT(statetable->attribute("table")->values[0], ContainsSubstring("L,") && ContainsSubstring("H - : - : N"));
  CHECK(statetable->line == 33);
}

TEST_CASE("a syntax error names the source and line", "[liberty][parser]") {
  std::string text = "library (x) {\n  a : 1;\n  b c;\n}\n";
  CHECK_THROWS_WITH(parse_text(text, "broken.lib"), ContainsSubstring("broken.lib:3"));
  CHECK_THROWS_AS(parse_text("library (x) {\n  a : 1;\n", "open.lib"), LibertyError);
}

TEST_CASE("a garbled number fails", "[liberty][parser]") {
  CHECK(parse_numbers("0.01, 2e-3 ,5") == std::vector<double>{0.01, 0.002, 5});
  CHECK_THROWS_WITH(parse_numbers("0.01, 0.0x2, 0.03"), ContainsSubstring("0.0x2"));
  CHECK_THROWS_AS(parse_numbers("0.01,, 0.03"), LibertyError);

  Group table = parse_text("cell_rise (\"del_1_1_2\") {\n index_1(\"0.1\");\n index_2(\"0.1, 0.2\");\n"
                           " values(\"0.5, 0,6\");\n}\n",
                           "garbled");
  CHECK_THROWS_AS(read_table(table), LibertyError);
}

TEST_CASE("a missing input file fails", "[liberty][parser]") {
  std::string missing = case_path("no_such_file.lib");
  CHECK_THROWS_WITH(parse_file(missing), ContainsSubstring("no_such_file.lib"));
  CHECK_THROWS_WITH(kit_liberty_path("sky130hd", "tt_025C_1v80", case_path("no_such_pdk")),
                    ContainsSubstring("no_such_pdk"));
}

TEST_CASE("text_of and number_of on simple attributes", "[liberty][parser]") {
  Group library = parse_text("library (probe) {\n  voltage : 1.8;\n  label : \"x\";\n  garbled : 1.8v;\n"
                             "  pair : 1.8, 2.0;\n}\n", "probe.lib");
  CHECK(text_of(library, "label") == "x");
  CHECK(text_of(library, "absent").empty());
  CHECK(number_of(library, "voltage") == 1.8);
  CHECK_THROWS_WITH(number_of(library, "absent"), ContainsSubstring("probe.lib") && ContainsSubstring("absent"));
  CHECK_THROWS_WITH(number_of(library, "garbled"), ContainsSubstring("garbled") && ContainsSubstring("line 4"));
  CHECK_THROWS_AS(number_of(library, "pair"), LibertyError);
}
