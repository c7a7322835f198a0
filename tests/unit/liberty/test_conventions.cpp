#include <cstdlib>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/liberty.hpp"

using namespace sm::liberty;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_path(const std::string &name) { return std::string(SM_SOURCE_DIR) + "/tests/cases/liberty/" + name; }

}  // namespace

TEST_CASE("conventions of the kit tt library", "[liberty][conventions][kit]") {
  const char *pdk_root = std::getenv("PDK_ROOT");
  REQUIRE(pdk_root != nullptr);

  std::string path = kit_liberty_path("sky130hd", "tt_025C_1v80", pdk_root);
  Group library = parse_file(path);
  Conventions conventions = read_conventions(library, "sky130hd", "tt_025C_1v80", {"sky130_fd_sc_hd__inv_2"});

  CHECK(conventions.kit_library == "sky130_fd_sc_hd__tt_025C_1v80");
  CHECK(conventions.source == path);
  CHECK(conventions.input_threshold_pct_rise == 50);
  CHECK(conventions.input_threshold_pct_fall == 50);
  CHECK(conventions.output_threshold_pct_rise == 50);
  CHECK(conventions.output_threshold_pct_fall == 50);
  CHECK(conventions.slew_lower_threshold_pct_rise == 20);
  CHECK(conventions.slew_lower_threshold_pct_fall == 20);
  CHECK(conventions.slew_upper_threshold_pct_rise == 80);
  CHECK(conventions.slew_upper_threshold_pct_fall == 80);
  CHECK(conventions.slew_derate_from_library == 1);
  CHECK(conventions.time_unit == "1ns");
  CHECK(conventions.capacitive_load_unit == "pf");
  CHECK(conventions.capacitive_load_value == 1);
  CHECK(conventions.operating_conditions == "tt_025C_1v80");
  CHECK(conventions.oc_voltage == Approx(1.8));
  CHECK(conventions.voltage_map.at("VPWR") == Approx(1.8));
  CHECK(conventions.voltage_map.at("VGND") == 0);

  const sm::table::Grid &grid = conventions.grids.at("sky130_fd_sc_hd__inv_2");
  REQUIRE(grid.slews.size() == 7);
  REQUIRE(grid.loads.size() == 7);
  CHECK(grid.slews.front() == Approx(0.01));
  CHECK(grid.slews.back() == Approx(1.5));
  CHECK(grid.loads.front() == Approx(0.0005));
  CHECK(grid.loads.back() == Approx(0.331431));
}

TEST_CASE("a header without slew_lower_threshold_pct_rise fails naming it", "[liberty][conventions]") {
  Group library = parse_file(case_path("header_no_slew_lower_rise.lib"));
  CHECK_THROWS_WITH(read_conventions(library, "sky130hd", "tt_025C_1v80", {}),
                    ContainsSubstring("slew_lower_threshold_pct_rise"));
}

TEST_CASE("a missing twin cell fails naming it", "[liberty][conventions]") {
  Group library = parse_file(case_path("header_1ps_ff.lib"));
  CHECK_THROWS_WITH(read_conventions(library, "sky130hd", "tt_025C_1v80", {"case_absent"}),
                    ContainsSubstring("case_absent"));
}

TEST_CASE("an unknown kit fails naming it", "[liberty][conventions]") {
  CHECK_THROWS_WITH(kit_liberty_path("nokit", "tt_025C_1v80", "pdk"), ContainsSubstring("nokit"));
}

TEST_CASE("conventions round trip through json", "[liberty][conventions]") {
  Group library = parse_file(case_path("header_1ps_ff.lib"));
  Conventions conventions = read_conventions(library, "sky130hd", "tt_025C_1v80", {"case_inv"});
  CHECK(conventions.time_unit == "1ps");
  CHECK(conventions.grids.at("case_inv").loads == std::vector<double>{0.5, 330});

  nlohmann::json json = to_json(conventions);
  Conventions back = conventions_from_json(nlohmann::json::parse(json.dump()));
  CHECK(to_json(back) == json);
  CHECK(back.slew_upper_threshold_pct_fall == 80);
  CHECK(back.voltage_map == conventions.voltage_map);
  CHECK(back.grids.at("case_inv").slews == conventions.grids.at("case_inv").slews);

  json.erase("nom_voltage");
  CHECK_THROWS_WITH(conventions_from_json(json), ContainsSubstring("nom_voltage"));
}
