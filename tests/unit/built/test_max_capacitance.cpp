#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <string>

#include <nlohmann/json.hpp>

#include "fragment.hpp"
#include "point_run.hpp"

TEST_CASE("a second simulation of sm_inv_2 at its max_capacitance reaches the default max transition") {
  // written value
  auto path = built::kSourceDir + "/build/frag/tt_025C_1v80/sm_inv_2.csv";
  INFO("fragment " << path);
  auto rows = built::read_fragment(path);
  REQUIRE(rows.has_value());
  const built::Row *limit = nullptr;
  for (const auto &row : *rows)
    if (row.record == "max_capacitance" && row.output == "Y") limit = &row;
  REQUIRE(limit != nullptr);
  REQUIRE(limit->unit == "pF");
  auto load = built::number(limit->value);
  REQUIRE(load.has_value());

  // largest input slew and the limit of the corner
  std::ifstream conventions_file(built::kSourceDir + "/build/conventions/tt_025C_1v80.json");
  REQUIRE(conventions_file.good());
  auto conventions = nlohmann::json::parse(conventions_file).at("conventions");
  auto slews = conventions.at("grids").at("sky130_fd_sc_hd__inv_2").at("slews").get<std::vector<double>>();
  REQUIRE(!slews.empty());
  double largest = slews.back();
  double transition = conventions.at("default_max_transition").get<double>();

  // the load must lie inside the grid, where the written value is interpolated and not a grid end
  auto loads = conventions.at("grids").at("sky130_fd_sc_hd__inv_2").at("loads").get<std::vector<double>>();
  REQUIRE(*load > loads.front());
  REQUIRE(*load < loads.back());

  // second simulation
  char slew_text[32];
  std::snprintf(slew_text, sizeof slew_text, "%.9g", largest);
  auto [status, log] = built::run_point(slew_text, limit->value);
  INFO("ngspice log\n" << log.substr(log.size() > 3000 ? log.size() - 3000 : 0));
  REQUIRE(status == 0);
  auto values = built::measures(log);
  REQUIRE(values.count("rise_transition") == 1);
  REQUIRE(values.count("fall_transition") == 1);

  // the deck's thresholds are 20 and 80 percent and the derate 1, as the conventions state
  REQUIRE(conventions.at("slew_derate_from_library").get<double>() == 1.0);
  double worst = std::max(values["rise_transition"], values["fall_transition"]) * 1e9;
  INFO("load " << limit->value << " pF, input slew " << largest << " ns: rise " << values["rise_transition"] * 1e9
               << " ns, fall " << values["fall_transition"] * 1e9 << " ns, limit " << transition << " ns");
  CHECK(std::fabs(worst - transition) <= 0.03 * transition);
}
