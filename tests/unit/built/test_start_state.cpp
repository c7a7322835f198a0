#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "deck/deck.hpp"
#include "fragment.hpp"
#include "liberty/liberty.hpp"
#include "point_run.hpp"

TEST_CASE("sm_nand2_1 at ss writes the B to Y fall from the steady state and not the shorter one after a preceding fall of B") {
  // both starts
  auto [status, log] = built::run_case("tests/cases/start_state/nand2_ss.sp");
  INFO("ngspice log\n" << log.substr(log.size() > 3000 ? log.size() - 3000 : 0));
  REQUIRE(status == 0);
  auto values = built::measures(log);
  for (auto name : {"slew_ns", "load_pf", "fall_steady", "fall_after_edge"}) {
    REQUIRE(values.count(name) == 1);
    REQUIRE(std::isfinite(values[name]));
  }
  double steady = values["fall_steady"] * 1e12;
  double after = values["fall_after_edge"] * 1e12;

  // written table
  auto library = sm::liberty::parse_file(built::kSourceDir + "/build/lib/sm_cells__ss_100C_1v60.lib");
  auto *time_unit = library.attribute("time_unit");
  auto *load_unit = library.attribute("capacitive_load_unit");
  REQUIRE(time_unit != nullptr);
  REQUIRE(time_unit->values == std::vector<std::string>{"1ns"});
  REQUIRE(load_unit != nullptr);
  REQUIRE(load_unit->values.size() == 2);
  REQUIRE(built::number(load_unit->values[0]) == 1.0);
  REQUIRE(load_unit->values[1] == "pf");

  // the deck ramps over slew / 0.6 and measures at half the supply
  for (auto [name, value] : std::vector<std::pair<std::string, double>>{{"slew_derate_from_library", 1},
                                                                        {"slew_lower_threshold_pct_rise", 20},
                                                                        {"slew_upper_threshold_pct_rise", 80},
                                                                        {"input_threshold_pct_rise", 50},
                                                                        {"output_threshold_pct_fall", 50}}) {
    INFO(name);
    auto *attribute = library.attribute(name);
    REQUIRE(attribute != nullptr);
    REQUIRE(built::number(attribute->values.at(0)) == value);
  }

  auto value = built::table_value(library, "sm_nand2_1", "Y", "B", false, "cell_fall", values["slew_ns"], values["load_pf"]);
  REQUIRE(value.has_value());
  double written = *value * 1e3;

  // agreement
  double tolerance = std::max(0.005 * steady, 0.2);
  INFO("slew " << values["slew_ns"] << " ns load " << values["load_pf"] << " pF: steady state " << steady
               << " ps, after a preceding edge " << after << " ps, written " << written << " ps, tolerance "
               << tolerance << " ps");
  CHECK(std::fabs(after - steady) > 0.01 * steady);
  CHECK(std::fabs(written - steady) <= tolerance);
  CHECK(std::fabs(written - after) > tolerance);
}
