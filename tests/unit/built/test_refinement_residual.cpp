#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>

#include <nlohmann/json.hpp>

#include "fragment.hpp"
#include "point_run.hpp"

namespace fs = std::filesystem;

TEST_CASE("a second simulation of sm_inv_2 repeats the worst refinement residual of arc A to Y") {
  // residual row
  auto path = built::kSourceDir + "/build/frag/tt_025C_1v80/sm_inv_2.csv";
  INFO("fragment " << path);
  auto rows = built::read_fragment(path);
  REQUIRE(rows.has_value());
  const built::Row *residual = nullptr;
  for (const auto &row : *rows)
    if (row.record == "refinement" && row.cell == "sm_inv_2" && row.corner == "tt_025C_1v80" && row.output == "Y" &&
        row.related_pin == "A" && row.name.rfind("residual_", 0) == 0) {
      REQUIRE(residual == nullptr);
      residual = &row;
    }
  REQUIRE(residual != nullptr);
  INFO("row " << residual->name << " " << residual->value << " " << residual->unit << " " << residual->note);

  auto figure = residual->name.substr(std::string("residual_").size());
  REQUIRE((figure == "cell_rise" || figure == "cell_fall" || figure == "rise_transition" ||
           figure == "fall_transition"));
  REQUIRE(residual->unit == "ns");
  auto error = built::number(residual->value);
  REQUIRE(error.has_value());

  static const std::regex note_format(
      R"(^relative (\S+) bound (\S+) at slew (\S+) load (\S+) simulated (\S+) bilinear (\S+)$)");
  std::smatch note;
  REQUIRE(std::regex_match(residual->note, note, note_format));
  auto slew_text = note[3].str(), load_text = note[4].str();
  auto slew = built::number(slew_text), load = built::number(load_text);
  auto simulated = built::number(note[5].str()), bilinear = built::number(note[6].str());
  REQUIRE(slew.has_value());
  REQUIRE(load.has_value());
  REQUIRE(simulated.has_value());
  REQUIRE(bilinear.has_value());
  REQUIRE(*slew > 0);
  REQUIRE(*load >= 0);

  // conventions the deck assumes
  // the deck ramps the input over slew / 0.6 and measures at 50, 20 and 80 percent of 1.8 V
  std::ifstream conventions_file(built::kSourceDir + "/build/conventions/tt_025C_1v80.json");
  REQUIRE(conventions_file.good());
  auto conventions = nlohmann::json::parse(conventions_file).at("conventions");
  CHECK(conventions.at("slew_derate_from_library").get<double>() == 1.0);
  CHECK(conventions.at("slew_lower_threshold_pct_rise").get<double>() == 20.0);
  CHECK(conventions.at("slew_upper_threshold_pct_rise").get<double>() == 80.0);
  CHECK(conventions.at("slew_lower_threshold_pct_fall").get<double>() == 20.0);
  CHECK(conventions.at("slew_upper_threshold_pct_fall").get<double>() == 80.0);
  CHECK(conventions.at("input_threshold_pct_rise").get<double>() == 50.0);
  CHECK(conventions.at("input_threshold_pct_fall").get<double>() == 50.0);
  CHECK(conventions.at("output_threshold_pct_rise").get<double>() == 50.0);
  CHECK(conventions.at("output_threshold_pct_fall").get<double>() == 50.0);
  CHECK(conventions.at("nom_voltage").get<double>() == 1.8);
  CHECK(conventions.at("nom_temperature").get<double>() == 25.0);

  // error against the interpolation
  // the row prints each number to 9 significant digits, so they agree to that rounding
  double rounding = 1e-9 * (std::fabs(*simulated) + std::fabs(*bilinear) + std::fabs(*error));
  CHECK(std::fabs(*simulated - *bilinear) == Catch::Approx(*error).margin(rounding));

  // second simulation
  auto [status, log] = built::run_point(slew_text, load_text);
  INFO("ngspice log\n" << log.substr(log.size() > 3000 ? log.size() - 3000 : 0));
  REQUIRE(status == 0);

  auto values = built::measures(log);
  for (auto name : {"y_at_fall", "y_at_rise", "y_at_finish", figure.c_str()}) REQUIRE(values.count(name) == 1);
  CHECK(std::fabs(values["y_at_fall"]) < 0.018);
  CHECK(std::fabs(values["y_at_rise"] - 1.8) < 0.018);
  CHECK(std::fabs(values["y_at_finish"]) < 0.018);

  // agreement
  double second = values[figure] * 1e9;
  INFO(figure << " at slew " << slew_text << " ns load " << load_text << " pF: fragment " << *simulated
              << " ns, second simulation " << second << " ns");
  CHECK(std::fabs(second - *simulated) <= std::max(0.01 * std::fabs(*simulated), 0.5e-3));
}
