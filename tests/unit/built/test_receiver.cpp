#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/stimulus.hpp"
#include "deck/deck.hpp"
#include "liberty/liberty.hpp"
#include "point_run.hpp"

namespace {

using Catch::Approx;

const std::string kLibrary = built::kSourceDir + "/build/lib/sm_cells__tt_025C_1v80.lib";
constexpr double kLoad = 0.0005;  // pF, the first load of the twin's index, as in the receiver deck
constexpr double kLead = 1e-12;

// a deck of tests/cases/receiver with sm_inv_2, the tt models and its parameters, in a folder of its own;
// the log, and the current file where the deck writes one
struct Run {
  std::string log, current;
};
Run run_deck(const std::string &name, const std::string &parameters) {
  built::TemporaryFolder folder;
  auto pdk = sm::deck::expand_environment("$PDK_ROOT");
  built::write_text(folder.path() / "models.sp",
                    sm::deck::model_lines(pdk + "/sky130A/libs.tech/combined/sky130.lib.spice", "tt"));
  built::write_text(folder.path() / "point.sp", parameters);
  std::filesystem::copy_file(built::kSourceDir + "/cells/sm_inv_2.spice", folder.path() / "sm_inv_2.spice");
  std::filesystem::copy_file(built::kSourceDir + "/tests/cases/receiver/" + name, folder.path() / name);
  std::filesystem::copy_file(pdk + "/sky130A/libs.tech/ngspice/spinit", folder.path() / ".spiceinit");
  auto command = "cd '" + folder.path().string() + "' && ngspice -b " + name + " > run.log 2>&1";
  int status = std::system(command.c_str());
  Run run{sm::deck::read_text((folder.path() / "run.log").string()), ""};
  if (status != 0) throw std::runtime_error(name + " failed:\n" + run.log);
  if (std::filesystem::exists(folder.path() / "current.txt"))
    run.current = sm::deck::read_text((folder.path() / "current.txt").string());
  return run;
}

double measure(const std::map<std::string, double> &values, const std::string &name) {
  auto found = values.find(name);
  if (found == values.end()) throw std::runtime_error("the deck printed no " + name);
  return found->second;
}

sm::liberty::ReceiverModel pin_receiver(const sm::liberty::Group &library) {
  auto *cell = library.group("cell", "sm_inv_2");
  REQUIRE(cell);
  auto *pin = cell->group("pin", "A");
  REQUIRE(pin);
  auto *group = pin->group("receiver_capacitance");
  REQUIRE(group);
  return sm::liberty::read_receiver(*group, "sm_inv_2 pin A");
}

// linear in slew between the two index points around it
double at_slew(const std::vector<double> &slews, const std::vector<double> &values, double slew) {
  REQUIRE(slew >= slews.front());
  REQUIRE(slew <= slews.back());
  std::size_t i = 0;
  while (i + 2 < slews.size() && slew > slews[i + 1]) ++i;
  double share = (slew - slews[i]) / (slews[i + 1] - slews[i]);
  return values[i] + share * (values[i + 1] - values[i]);
}

// charge from a to b by the trapezoid rule over the written samples, a and b falling on samples or between them
double charge(const std::vector<std::pair<double, double>> &samples, double a, double b) {
  double total = 0;
  for (std::size_t k = 0; k + 1 < samples.size(); ++k) {
    double t0 = std::max(samples[k].first, a), t1 = std::min(samples[k + 1].first, b);
    if (t1 <= t0) continue;
    auto current = [&](double t) {
      double share = (t - samples[k].first) / (samples[k + 1].first - samples[k].first);
      return samples[k].second + share * (samples[k + 1].second - samples[k].second);
    };
    total += (current(t0) + current(t1)) / 2 * (t1 - t0);
  }
  return total;
}

}  // namespace

// The window of receiver capacitance 1 ends at the input's delay threshold and that of 2 at the end of the
// ramp. Integrated by hand from the input source's current at the middle slew, the two windows give the
// written values, and with the charge after the ramp they make up the settled pin capacitance, which was
// measured at that slew, state and load.
TEST_CASE("the receiver windows add up to the settled charge of sm_inv_2 at tt") {
  auto library = sm::liberty::parse_file(kLibrary);
  auto receiver = pin_receiver(library);
  auto *pin = library.group("cell", "sm_inv_2")->group("pin", "A");
  // the middle slew of the twin's index, at which the pin capacitance was measured
  auto grid = nlohmann::json::parse(sm::deck::read_text(built::kSourceDir + "/build/conventions/tt_025C_1v80.json"));
  auto twin = grid.at("conventions").at("grids").at("sky130_fd_sc_hd__inv_2").at("slews").get<std::vector<double>>();
  auto slew = twin.at(twin.size() / 2);
  auto k = static_cast<std::size_t>(std::find_if(receiver.slews.begin(), receiver.slews.end(),
                                                  [&](double value) { return std::fabs(value / slew - 1) < 1e-6; }) -
                                     receiver.slews.begin());
  REQUIRE(k < receiver.slews.size());
  double vdd = 1.8, share = sm::liberty::number_of(library, "input_threshold_pct_rise") / 100;

  for (bool rising : {true, false}) {
    INFO((rising ? "rising input" : "falling input"));
    double ramp = slew * 1e-9 / 0.6, stop = kLead + ramp + 1e-9;
    std::ostringstream parameters;
    parameters << ".param slew_ns=" << slew << " load_pf=" << kLoad << " rising=" << (rising ? 1 : 0)
               << " lead=" << kLead << " stop=" << stop << "\n";
    auto run = run_deck("inv_2_window.sp", parameters.str());
    std::vector<std::pair<double, double>> samples;
    std::istringstream lines(run.current);
    double t, i;
    while (lines >> t >> i) samples.emplace_back(t, rising ? -i : i);
    REQUIRE(samples.size() > 400);

    double threshold = kLead + ramp * (rising ? share : 1 - sm::liberty::number_of(library, "input_threshold_pct_fall") / 100);
    double window = rising ? share : 1 - share;
    double first = charge(samples, kLead, threshold) / (vdd * window) * 1e12;
    double second = charge(samples, threshold, kLead + ramp) / (vdd * (1 - window)) * 1e12;
    double after = charge(samples, kLead + ramp, stop) / vdd * 1e12;
    double settled = sm::liberty::number_of(*pin, rising ? "rise_capacitance" : "fall_capacitance");
    const auto &written_first = rising ? receiver.rise_1 : receiver.fall_1;
    const auto &written_second = rising ? receiver.rise_2 : receiver.fall_2;
    CAPTURE(first, second, after, settled, written_first[k], written_second[k]);
    CHECK(written_first[k] == Approx(first).epsilon(0.01));
    CHECK(written_second[k] == Approx(second).epsilon(0.01));
    CHECK(window * written_first[k] + (1 - window) * written_second[k] + after == Approx(settled).epsilon(0.01));
  }
}

// sm_inv_2 driving a real sm_inv_2 input and a copy of it driving a capacitor of receiver capacitance 1 at the
// slew that the real input sees must cross 50% within 2% of each other on each edge. The settled capacitance in
// its place, or the other edge's value, must miss by more than that, so that the 2% catches either.
TEST_CASE("receiver capacitance 1 of sm_inv_2 at tt stands in for a real input within 2%") {
  auto library = sm::liberty::parse_file(kLibrary);
  auto receiver = pin_receiver(library);
  auto *pin = library.group("cell", "sm_inv_2")->group("pin", "A");
  double slew = 0.0531329;

  auto delays = [&](double capacitance) {
    std::ostringstream parameters;
    parameters << ".param slew_ns=" << slew << " load_pf=" << kLoad << " receiver_pf=" << capacitance << "\n";
    return built::measures(run_deck("inv_2_drives.sp", parameters.str()).log);
  };
  auto real = delays(sm::liberty::number_of(*pin, "capacitance"));
  for (bool rising : {false, true}) {
    auto edge = std::string(rising ? "rise" : "fall");
    INFO("receiver input " + edge);
    double seen = measure(real, "slew_" + edge) * 1e9;
    double own = at_slew(receiver.slews, rising ? receiver.rise_1 : receiver.fall_1, seen);
    double other = at_slew(receiver.slews, rising ? receiver.fall_1 : receiver.rise_1, seen);
    double settled = sm::liberty::number_of(*pin, edge + "_capacitance");
    double direct = measure(real, "real_" + edge);
    auto error = [&](double capacitance) { return measure(delays(capacitance), "copy_" + edge) / direct - 1; };
    double with_own = error(own), with_settled = error(settled), with_other = error(other);
    CAPTURE(seen, own, other, settled, direct, with_own, with_settled, with_other);
    CHECK(std::fabs(with_own) < 0.02);
    CHECK(std::fabs(with_settled) > 0.02);
    CHECK(std::fabs(with_other) > 0.02);
  }
}
