#include <catch2/catch_test_macros.hpp>

#include <cstddef>
#include <vector>

#include "models/models.hpp"
#include "table/table.hpp"

using namespace sm::models;

TEST_CASE("each two-point pair is bounded by the loads around its interval", "[models][pair]") {
  // four unequal loads, so that every interval has its own bounds
  sm::table::Table table;
  table.index_1 = {0.1, 0.5};
  table.index_2 = {0.01, 0.03, 0.07, 0.2};
  table.values = {0.020, 0.034, 0.061, 0.140,  //
                  0.040, 0.057, 0.093, 0.200};
  TableFits fits = fit_table(table, "pair bounds");

  std::vector<const Fit *> pairs;
  for (const Fit &fit : fits.fits)
    if (fit.model == "two_point_pair") pairs.push_back(&fit);
  REQUIRE(pairs.size() == 6);

  // slew by slew, the first, middle and last interval
  const double low[] = {0.01, 0.03, 0.07};
  const double high[] = {0.03, 0.07, 0.2};
  for (std::size_t k = 0; k < pairs.size(); ++k) {
    std::size_t i = k / 3, j = k % 3;
    INFO("slew index " << i << ", load index " << j);
    CHECK(pairs[k]->slew_index == i);
    CHECK(pairs[k]->load_index == j);
    CHECK(pairs[k]->load_low == low[j]);
    CHECK(pairs[k]->load_high == high[j]);
  }
}
