#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "fragment.hpp"

namespace {

// the rows of a CSV with a header, as maps of column to text
std::vector<std::map<std::string, std::string>> read_rows(const std::string &path) {
  std::ifstream file(path);
  REQUIRE(file.good());
  std::string line;
  REQUIRE(std::getline(file, line));
  auto header = built::split_csv(line);
  std::vector<std::map<std::string, std::string>> rows;
  while (std::getline(file, line)) {
    auto fields = built::split_csv(line);
    REQUIRE(fields.size() == header.size());
    std::map<std::string, std::string> row;
    for (std::size_t k = 0; k < header.size(); ++k) row[header[k]] = fields[k];
    rows.push_back(row);
  }
  return rows;
}

}  // namespace

TEST_CASE("a playback point of the four-point model of sm_inv_2 at tt agrees with k1 + k2 C + k3 s + k4 s C by hand") {
  // coefficients of the whole-table fit of the A to Y cell_fall
  std::map<std::string, std::string> fit;
  for (const auto &row : read_rows(built::kSourceDir + "/build/models/sm_cells__tt_025C_1v80.csv"))
    if (row.at("cell") == "sm_inv_2" && row.at("related_pin") == "A" && row.at("figure") == "cell_fall" &&
        row.at("model") == "four_point")
      fit = row;
  REQUIRE(!fit.empty());
  double k1 = std::stod(fit.at("k1_ns")), k2 = std::stod(fit.at("k2_ns_per_pf"));
  double k3 = std::stod(fit.at("k3")), k4 = std::stod(fit.at("k4_per_pf"));

  // the playback point in the last cell and the prediction written beside it
  std::map<std::string, std::string> point;
  for (const auto &row : read_rows(built::kSourceDir + "/build/models/playback.csv"))
    if (row.at("cell") == "sm_inv_2" && row.at("corner") == "tt_025C_1v80" && row.at("related_pin") == "A" &&
        row.at("kind") == "last" && row.at("figure") == "cell_fall")
      point = row;
  REQUIRE(!point.empty());
  double slew = std::stod(point.at("slew")), load = std::stod(point.at("load"));
  double written = std::stod(point.at("four_point"));

  // slews in ns and loads in pF differ by a factor of about five there, so swapped k2 and k3 miss by far
  double hand = k1 + k2 * load + k3 * slew + k4 * slew * load;
  double swapped = k1 + k3 * load + k2 * slew + k4 * slew * load;
  INFO("slew " << slew << " ns, load " << load << " pF, hand " << hand << " ns, written " << written << " ns");
  CHECK(std::fabs(hand - written) <= 1e-6 * std::fabs(written));
  CHECK(std::fabs(swapped - written) > 0.1 * std::fabs(written));

  // the simulated value at the same point, which the whole-table model follows to within half there
  double simulated = std::stod(point.at("simulated"));
  CHECK(std::fabs(written - simulated) < 0.5 * std::fabs(simulated));
}
