#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "char/convergence.hpp"
#include "deck/deck.hpp"
#include "fragment.hpp"
#include "liberty/liberty.hpp"
#include "point_run.hpp"

TEST_CASE("sm_a21oi_1 at ss writes the B1 to Y fall at the knee of Y within 0.2 ps of a run sixteen times finer") {
  // fine runs
  auto [status, log] = built::run_case("tests/cases/step/a21oi_ss_knee.sp");
  INFO("ngspice log\n" << log.substr(log.size() > 3000 ? log.size() - 3000 : 0));
  REQUIRE(status == 0);
  auto values = built::measures(log);
  for (auto name : {"slew_ns", "load_pf", "fall_fine", "fall_finest", "y_start"}) {
    REQUIRE(values.count(name) == 1);
    REQUIRE(std::isfinite(values[name]));
  }
  REQUIRE(std::fabs(values["y_start"] - 1.6) < 0.016);
  double fine = values["fall_fine"] * 1e12;
  double finest = values["fall_finest"] * 1e12;

  // the convergence reference's row of the state at that point, as the release committed it, because
  // sm_a21oi_1 is not in the sample
  auto rows = sm::character::read_committed_convergence(built::kSourceDir + "/report/convergence.csv").rows;
  const sm::character::ConvergenceRow *row = nullptr;
  for (const auto &candidate : rows)
    if (candidate.cell == "sm_a21oi_1" && candidate.corner == "ss_100C_1v60" && candidate.related_pin == "B1" &&
        candidate.output == "Y" && candidate.state == "A1=1 A2=0" &&
        candidate.figure == "cell_fall" && std::fabs(candidate.slew - values["slew_ns"]) <= 1e-6 * values["slew_ns"] &&
        std::fabs(candidate.load - values["load_pf"]) <= 1e-6 * values["load_pf"]) {
      REQUIRE(row == nullptr);
      row = &candidate;
    }
  REQUIRE(row != nullptr);
  double state_value = row->value * 1e3;
  double reference = row->reference * 1e3;

  // written table, whose arc takes the largest cell_fall over the states of B1
  auto library = sm::liberty::parse_file(built::kSourceDir + "/build/lib/sm_cells__ss_100C_1v60.lib");
  auto *time_unit = library.attribute("time_unit");
  REQUIRE(time_unit != nullptr);
  REQUIRE(time_unit->values == std::vector<std::string>{"1ns"});
  auto value = built::table_value(library, "sm_a21oi_1", "Y", "B1", true, "cell_fall", values["slew_ns"], values["load_pf"]);
  REQUIRE(value.has_value());
  double written = *value * 1e3;

  // agreement
  INFO("fine " << fine << " ps, finest " << finest << " ps, state " << state_value << " ps, reference " << reference
               << " ps, written " << written << " ps");
  CHECK(std::fabs(fine - finest) <= 0.05);
  CHECK(std::fabs(written - state_value) <= 1e-6);
  CHECK(std::fabs(written - fine) <= 0.2);
  CHECK(std::fabs(reference - finest) <= 0.2);
}
