#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <string>
#include <vector>

#include "check/tristate_check.hpp"
#include "deck/deck.hpp"
#include "fragment.hpp"
#include "liberty/liberty.hpp"
#include "point_run.hpp"
#include "pool/pool.hpp"

namespace {

using sm::check::EdgeResult;
using sm::check::EdgeSpec;

// the kit twin, described as its Liberty states it; the settle bound is the deck default of the own cells
sm::check::CheckCell ebufn_4() {
  sm::check::CheckCell cell;
  cell.name = "sky130_fd_sc_hd__ebufn_4";
  cell.netlist = sm::deck::expand_environment("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
  cell.inputs = {"A", "TE_B"};
  cell.outputs = {"Z"};
  cell.output = "Z";
  cell.function = "(A)";
  cell.three_state = "(TE_B)";
  cell.settle_ns = 0.2;
  cell.settle_kohm = 6.0;
  return cell;
}

struct DisableRuns {
  double pull = 0, vdd = 0;
  std::vector<EdgeSpec> edges;      // cell_rise light, heavy, cell_fall light, heavy
  std::vector<EdgeResult> results;
};

// TE_B to Z disable edges at a fast input and two external loads; the index is the external load
// here, because the own capacitance drops out of the difference
DisableRuns disable_runs(double light, double heavy) {
  auto pdk = sm::deck::pdk_root();
  auto kit = sm::liberty::parse_file(sm::liberty::kit_liberty_path("sky130hd", "tt_025C_1v80", pdk));
  auto conventions = sm::liberty::read_conventions(kit, "sky130hd", "tt_025C_1v80", {});
  auto corner = sm::check::corner_setup(conventions, pdk);
  auto sources = sm::check::read_check_library(built::kSourceDir + "/cells/library.toml");
  auto deck_template = sm::deck::read_text(built::kSourceDir + "/decks/tristate_check.sp");
  auto cell = ebufn_4();
  sm::check::ArcSpec arc{sm::check::TimingType::Disable, "TE_B", ""};
  const double slew = 0.01;

  built::TemporaryFolder folder;
  sm::pool::Options options;
  options.jobs = 2;
  options.run_root = (folder.path() / "run").string();
  options.cache_dir = (folder.path() / "cache").string();
  options.spiceinit = pdk + "/sky130A/libs.tech/ngspice/spinit";
  options.use_jobserver = false;

  DisableRuns runs;
  runs.pull = sources.pull_kohm;
  runs.vdd = corner.vdd;
  std::vector<sm::pool::Job> jobs;
  for (const auto *table : {"cell_rise", "cell_fall"})
    for (double load : {light, heavy}) {
      auto found = sm::check::table_edges(cell, arc, table, slew, load, load);
      if (found.size() != 1) throw std::runtime_error(std::string(table) + " has other than one side state");
      runs.edges.push_back(found[0]);
      jobs.push_back(sm::check::edge_job("edge" + std::to_string(jobs.size()), deck_template, cell, corner,
                                         found[0], runs.pull));
    }
  for (const auto &result : sm::pool::run(jobs, options)) runs.results.push_back(sm::check::edge_result(result));
  return runs;
}

// an RC node leaves its level by 10% after ln(1/0.9) R C
void check_hand_calculation(const DisableRuns &runs, double light, double heavy) {
  double expected = std::log(1 / 0.9) * runs.pull * 1e3 * (heavy - light) * 1e-12 * 1e9;
  for (std::size_t k : {0, 2}) {
    double difference = runs.results[k + 1].delay - runs.results[k].delay;
    INFO((k == 0 ? "cell_rise" : "cell_fall") << ": delays " << runs.results[k].delay * 1e3 << " ps at " << light
                                              << " pF and " << runs.results[k + 1].delay * 1e3 << " ps at " << heavy
                                              << " pF, difference " << difference * 1e3 << " ps, hand calculation "
                                              << expected * 1e3 << " ps with " << runs.pull << " kOhm");
    CHECK(std::abs(difference - expected) <= 0.03 * expected);
  }
}

}  // namespace

TEST_CASE("the disable delay of ebufn_4 at tt grows with the load by the pull's time to 10% of the supply") {
  const double light = 0.4, heavy = 1.6;
  auto runs = disable_runs(light, heavy);
  REQUIRE(runs.results.size() == 4);

  // from 0 (cell_rise): A low, TE_B rising, the output leaves 0 and ends at the supply; from 1 the opposite
  double vdd = runs.vdd;
  for (std::size_t k = 0; k < 4; ++k) {
    bool from_zero = k < 2;
    const auto &result = runs.results[k];
    INFO("run " << k << " start " << result.start << " V final " << result.final << " V delay "
                << result.delay * 1e3 << " ps");
    CHECK(runs.edges[k].input_rises);
    CHECK(runs.edges[k].side.at("A") == !from_zero);
    CHECK(runs.edges[k].output_rises == from_zero);
    CHECK(std::abs(result.start - (from_zero ? 0.0 : vdd)) < 0.01 * vdd);
    CHECK(std::abs(result.final - (from_zero ? vdd : 0.0)) < 0.01 * vdd);
    CHECK(sm::check::settle_problem(runs.edges[k], result, vdd).empty());
  }
  check_hand_calculation(runs, light, heavy);
}

// Loads inside the kit's grid. With a pull of 1 kOhm the pull divided against the driver while it
// turned off, and the difference exceeded the hand calculation (cell_rise 33.5 ps against 31.6 ps);
// the pull of 100 kOhm moves the driven level by 2% of the supply at most, and the case holds.
TEST_CASE("the disable delay of ebufn_4 at tt between 0.1 and 0.4 pF against the hand calculation") {
  const double light = 0.1, heavy = 0.4;
  auto runs = disable_runs(light, heavy);
  REQUIRE(runs.results.size() == 4);
  check_hand_calculation(runs, light, heavy);
}
