#include <catch2/catch_test_macros.hpp>

#include <cmath>

#include "char/library.hpp"
#include "fragment.hpp"
#include "liberty/liberty.hpp"

// Past the driver's turn-off the disabled output is the pull's RC node, which leaves its level by 10%
// after ln(1/0.9) R C, so along the first slew row the written delay grows with the load index by
// ln(1/0.9) R per farad of total net capacitance. A factor of 2 in the pull or in the index misses by
// far more than 3%.
TEST_CASE("the written disable delays of sm_tbuf_4 at tt grow with the load by the pull's time to 10%") {
  auto library = sm::liberty::parse_file(built::kSourceDir + "/build/lib/sm_cells__tt_025C_1v80.lib");
  double pull = 0;
  for (const auto &own : sm::character::read_library(built::kSourceDir + "/cells/library.toml").own)
    if (own.name == "sm_tbuf_4") pull = own.pull_kohm;
  const auto *cell = library.group("cell", "sm_tbuf_4");
  REQUIRE(cell);
  const auto *pin = cell->group("pin", "Z");
  REQUIRE(pin);
  const sm::liberty::Group *disable = nullptr;
  for (const auto *timing : pin->groups_of("timing")) {
    auto type = timing->attribute("timing_type");
    if (type && type->values.at(0) == "three_state_disable") disable = timing;
  }
  REQUIRE(disable);
  REQUIRE(pull > 0);

  for (const char *name : {"cell_rise", "cell_fall"}) {
    auto table = sm::liberty::read_table(*disable->group(name));
    auto last = table.index_2.size() - 1;
    double grown = table.at(0, last) - table.at(0, 0);
    double hand = std::log(1 / 0.9) * pull * 1e3 * (table.index_2[last] - table.index_2[0]) * 1e-12 * 1e9;
    INFO(name << ": " << table.at(0, 0) * 1e3 << " ps at " << table.index_2[0] << " pF and " << table.at(0, last) * 1e3
              << " ps at " << table.index_2[last] << " pF, grown " << grown * 1e3 << " ps, hand calculation "
              << hand * 1e3 << " ps with " << pull << " kOhm");
    CHECK(std::abs(grown - hand) <= 0.03 * hand);
  }

}
