#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "ceff/ceff.hpp"
#include "ceff/receiver.hpp"
#include "liberty/liberty.hpp"
#include "table/table.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using namespace sm::ceff;
namespace fs = std::filesystem;

namespace {

constexpr double kLower = 0.2;
constexpr double kUpper = 0.8;

const std::string kCases = std::string(SM_SOURCE_DIR) + "/tests/cases/ceff/receiver/";

const sm::liberty::Group &library() {
  static const sm::liberty::Group parsed = sm::liberty::parse_file(kCases + "receiver.lib");
  return parsed;
}

const sm::liberty::Group &cell(const std::string &name) {
  const auto *found = library().group("cell", name);
  if (!found) throw std::runtime_error("the test library has no cell " + name);
  return *found;
}

sm::table::Table driver_table(const std::string &kind) {
  const auto *timing = cell("sm_inv_2").group("pin", "Y")->group("timing");
  return sm::liberty::read_table(*timing->group(kind));
}

// net an of the tt SPEF without its sinks' loads, in pF and kOhm
RcTree an_wire() {
  RcTree tree;
  tree.net = "an";
  tree.root = "u_inv:Y";
  tree.capacitance = {{"u_inv:Y", 0.000254228928}, {"u_nand:A", 0.000148300208}, {"u_aoi:B1", 0.00021185744},
                      {"an:1", 0.000614386576}};
  tree.resistors = {{"u_inv:Y", "an:1", 0.00535714285714},
                    {"an:1", "u_nand:A", 0.003125},
                    {"an:1", "u_aoi:B1", 0.00446428571429}};
  return tree;
}

const std::vector<std::string> kSinks = {"u_nand:A", "u_aoi:B1"};

// the same net with its branch to u_aoi:B1 at 60 kOhm, so that the two sinks see unequal slews
RcTree uneven_an_wire() {
  RcTree tree = an_wire();
  std::get<2>(tree.resistors[2]) = 60.0;
  return tree;
}

ReceiverStage solve_an(const std::vector<Receiver> &receivers, double input_slew, int max_passes = 10,
                       const RcTree &wire = an_wire()) {
  return receiver_stage(wire, kSinks, receivers, driver_table("cell_rise"), driver_table("rise_transition"),
                        input_slew, kLower, kUpper, max_passes);
}

const StageSink &sink_of(const Stage &stage, const std::string &node) {
  auto found = std::find_if(stage.sinks.begin(), stage.sinks.end(), [&](const StageSink &s) { return s.node == node; });
  if (found == stage.sinks.end()) throw std::runtime_error("no sink " + node);
  return *found;
}

double pin_capacitance(const std::string &cell_name, const std::string &pin) {
  return sm::liberty::number_of(*cell(cell_name).group("pin", pin), "rise_capacitance");
}

// the sm_nand2_1 of the test library with its pin A's tables replaced
std::string nand_text(const std::string &timing_table, const std::string &pin_table) {
  return "library (\"garbled\") {\n"
         "  cell (\"sm_nand2_1\") {\n"
         "    pin (\"A\") { direction : \"input\"; receiver_capacitance () {\n" +
         pin_table +
         "    } }\n"
         "    pin (\"B\") { direction : \"input\"; }\n"
         "    pin (\"Y\") { direction : \"output\"; function : \"!(A&B)\";\n"
         "      timing () { related_pin : \"A\"; timing_type : \"combinational\";\n" +
         timing_table +
         "      } }\n"
         "  }\n"
         "}\n";
}

std::string rise_table(const std::string &index, const std::string &values) {
  return "receiver_capacitance1_rise (\"recv_1_3\") { index_1(\"" + index + "\"); values(\"" + values + "\"); }\n";
}

const sm::liberty::Group &only_cell(const sm::liberty::Group &parsed) { return *parsed.group("cell"); }

// a CSV by column name
std::vector<std::map<std::string, std::string>> read_csv(const std::string &path) {
  std::ifstream in(path);
  std::string line;
  std::vector<std::string> header;
  std::vector<std::map<std::string, std::string>> rows;
  auto split = [](const std::string &text) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(text);
    while (std::getline(stream, field, ',')) fields.push_back(field);
    if (!text.empty() && text.back() == ',') fields.push_back("");
    return fields;
  };
  if (!std::getline(in, line)) return rows;
  header = split(line);
  while (std::getline(in, line)) {
    auto fields = split(line);
    REQUIRE(fields.size() == header.size());
    std::map<std::string, std::string> row;
    for (std::size_t k = 0; k < header.size(); ++k) row[header[k]] = fields[k];
    rows.push_back(row);
  }
  return rows;
}

// smceff stages on nets an and m of the tt SPEF with the test library at one input slew
int run_smceff(const std::string &name, const std::string &options) {
  fs::path folder = fs::path(SM_BINARY_DIR) / "ceff_receiver_test";
  fs::create_directories(folder);
  fs::path smceff = fs::path(SM_BINARY_DIR) / "bin" / "smceff";
  REQUIRE(fs::exists(smceff));
  std::string command = "'" + smceff.string() + "' stages --spef '" + kCases + "an_m.spef' --verilog '" +
                        SM_SOURCE_DIR + "/macro/sampledmacro.v' --liberty '" + kCases +
                        "receiver.lib' --corner tt_025C_1v80 --slew 0.2 --out '" + (folder / (name + ".csv")).string() +
                        "' " + options + " > '" + (folder / (name + ".out")).string() + "' 2>&1";
  fs::remove(folder / (name + ".csv"));
  return std::system(command.c_str());
}

std::string smceff_output(const std::string &name) {
  std::ifstream in(fs::path(SM_BINARY_DIR) / "ceff_receiver_test" / (name + ".out"));
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

}  // namespace

TEST_CASE("each sink of net an takes its own group at its own slew, in both orders", "[ceff][receiver]") {
  struct Order {
    std::map<std::string, bool> nand, aoi;
    std::string nand_state, aoi_state, aoi_group;
  };
  // B high lets A switch the nand; A1 and A2 high hold the a21oi; then the other way round
  std::vector<Order> orders = {
      {{{"B", true}}, {{"A1", true}, {"A2", true}}, kSwitching, kHolding, "pin-level receiver_capacitance"},
      {{{"B", false}}, {{"A1", false}, {"A2", true}}, kHolding, kSwitching, "timing group of Y when !A1&A2"}};

  for (const auto &order : orders) {
    auto nand = choose_receiver(cell("sm_nand2_1"), "u_nand", "A", true, order.nand);
    auto aoi = choose_receiver(cell("sm_a21oi_1"), "u_aoi", "B1", true, order.aoi);
    CHECK(nand.state == order.nand_state);
    CHECK(aoi.state == order.aoi_state);
    CHECK_THAT(aoi.table.where, ContainsSubstring(order.aoi_group));

    // the other state of each pin, to show that the two differ where the sink sits
    auto nand_other = choose_receiver(cell("sm_nand2_1"), "u_nand", "A", true, {{"B", !order.nand.at("B")}});
    auto aoi_other = choose_receiver(cell("sm_a21oi_1"), "u_aoi", "B1", true,
                                     order.aoi_state == kHolding ? std::map<std::string, bool>{{"A1", false}, {"A2", true}}
                                                                : std::map<std::string, bool>{{"A1", true}, {"A2", true}});
    REQUIRE(nand_other.state != nand.state);
    REQUIRE(aoi_other.state != aoi.state);

    std::vector<Receiver> receivers = {{"u_nand:A", nand.table, pin_capacitance("sm_nand2_1", "A"), 1.0},
                                       {"u_aoi:B1", aoi.table, pin_capacitance("sm_a21oi_1", "B1"), 1.0}};
    for (bool uneven : {false, true})
      for (double input_slew : {0.05, 0.6}) {
        auto solved = solve_an(receivers, input_slew, 10, uneven ? uneven_an_wire() : an_wire());
        INFO("input slew " << input_slew << " ns, uneven " << uneven << ", nand " << nand.state << ", passes "
                           << solved.passes);
        double nand_slew = sink_of(solved.stage, "u_nand:A").slew, aoi_slew = sink_of(solved.stage, "u_aoi:B1").slew;
        for (const auto &[node, own, other, slew, far] :
             {std::make_tuple(std::string("u_nand:A"), nand.table, nand_other.table, nand_slew, aoi_slew),
              std::make_tuple(std::string("u_aoi:B1"), aoi.table, aoi_other.table, aoi_slew, nand_slew)}) {
          double load = solved.load.at(node);
          INFO(node << " at " << slew << " ns: " << load << " pF");
          CHECK(load == Approx(receiver_value(own, slew)).epsilon(1e-3));
          CHECK(std::abs(receiver_value(other, slew) - load) > 0.1 * load);

          // on the uneven net the other sink's slew gives a value that the check above would refuse
          if (uneven) CHECK(std::abs(receiver_value(own, far) - receiver_value(own, slew)) > 2e-3 * load);
        }
      }
  }
}

TEST_CASE("the pass rule settles, and one pass fewer than needed fails naming the net", "[ceff][receiver][passes]") {
  // a steep made-up table, so that the load and the slew take several passes to agree
  ReceiverTable steep{"u_steep (sm_steep) pin A", {0.02, 0.06, 0.1, 0.2, 0.5}, {0.002, 0.0028, 0.0036, 0.0056, 0.0116}};
  std::vector<Receiver> receivers = {{"u_nand:A", steep, 0.0022, 1.0}, {"u_aoi:B1", steep, 0.0021, 1.0}};
  auto solved = solve_an(receivers, 0.05);
  INFO("passes " << solved.passes);
  CHECK(solved.passes >= 4);
  CHECK(solved.passes < 10);
  for (const auto &node : kSinks) {
    double looked_up = receiver_value(steep, sink_of(solved.stage, node).slew);
    CHECK(std::abs(looked_up - solved.load.at(node)) < 1e-3 * looked_up);
  }

  // the same count passes; one fewer fails
  CHECK(solve_an(receivers, 0.05, solved.passes).passes == solved.passes);
  CHECK_THROWS_WITH(solve_an(receivers, 0.05, solved.passes - 1),
                    ContainsSubstring("net an") && ContainsSubstring("did not settle within " +
                                                                     std::to_string(solved.passes - 1) + " passes"));
}

TEST_CASE("a missing or garbled receiver table fails naming the cell and pin", "[ceff][receiver][errors]") {
  std::string good_index = "0.01, 0.1, 1.0", good_values = "0.002, 0.0021, 0.0023";
  std::string good = rise_table(good_index, good_values);
  auto parse = [](const std::string &text) { return sm::liberty::parse_text(text, "garbled.lib"); };
  auto choose = [](const sm::liberty::Group &parsed, bool b) {
    return choose_receiver(only_cell(parsed), "u_nand", "A", true, {{"B", b}});
  };

  // as written, both states read
  auto written = parse(nand_text(good, good));
  CHECK(choose(written, true).state == kSwitching);
  CHECK(choose(written, false).state == kHolding);

  // missing: the timing group's, the pin-level group's, and the pin-level group itself
  auto no_timing_table = parse(nand_text("", good));
  CHECK_THROWS_WITH(choose(no_timing_table, true), ContainsSubstring("sm_nand2_1") && ContainsSubstring("pin A") &&
                                                       ContainsSubstring("no receiver_capacitance1_rise"));
  CHECK_THROWS_WITH(choose_receiver(only_cell(no_timing_table), "u_nand", "A", true, {}),
                    ContainsSubstring("sm_nand2_1") && ContainsSubstring("pin A"));
  auto no_pin_table = parse(nand_text(good, ""));
  CHECK_THROWS_WITH(choose(no_pin_table, false), ContainsSubstring("sm_nand2_1") && ContainsSubstring("pin A") &&
                                                     ContainsSubstring("no receiver_capacitance1_rise"));
  auto text = nand_text(good, "");
  text.replace(text.find("receiver_capacitance () {\n"), std::string("receiver_capacitance () {\n    }").size(), "");
  CHECK_THROWS_WITH(choose(parse(text), false),
                    ContainsSubstring("sm_nand2_1") && ContainsSubstring("pin A") &&
                        ContainsSubstring("no receiver_capacitance group"));

  // garbled, in the timing group and at pin level
  struct Garbled {
    std::string index, values, why;
  };
  std::vector<Garbled> garbled = {
      {good_index, "0.002, 0.0021", "2 values for 3 slews"},
      {good_index, "0.002, 0.0021, 0.0023, 0.0024", "4 values for 3 slews"},
      {good_index, "0.002, 0.00x1, 0.0023", "garbled number"},
      {"0.01, 0.1q, 1.0", good_values, "garbled number"},
      {good_index, "0.002, 0, 0.0023", "a capacitance of 0 pF"},
      {good_index, "0.002, -0.0021, 0.0023", "a capacitance of -0.0021 pF"},
      {"0.01, 0.1, 0.1", good_values, "the index does not rise"},
      {"0.01", "0.002", "fewer than two"}};
  for (const auto &bad : garbled) {
    INFO(bad.index << " / " << bad.values);
    auto table = rise_table(bad.index, bad.values);
    CHECK_THROWS_WITH(choose(parse(nand_text(table, good)), true),
                      ContainsSubstring("u_nand (sm_nand2_1) pin A") && ContainsSubstring(bad.why));
    CHECK_THROWS_WITH(choose(parse(nand_text(good, table)), false),
                      ContainsSubstring("u_nand (sm_nand2_1) pin A") && ContainsSubstring(bad.why));
  }
  auto two_indices = "receiver_capacitance1_rise (\"recv_1_3\") { index_1(\"" + good_index + "\"); index_2(\"" +
                     good_index + "\"); values(\"" + good_values + "\"); }\n";
  CHECK_THROWS_WITH(choose(parse(nand_text(two_indices, good)), true),
                    ContainsSubstring("sm_nand2_1") && ContainsSubstring("has an index_2"));
}

TEST_CASE("a sink slew outside the receiver index fails naming the cell, pin, slew and range", "[ceff][receiver][errors]") {
  auto nand = choose_receiver(cell("sm_nand2_1"), "u_nand", "A", true, {{"B", true}});
  auto aoi = choose_receiver(cell("sm_a21oi_1"), "u_aoi", "B1", true, {{"A1", true}, {"A2", true}});

  // the same tables cut to start above the sink slews of a fast input
  auto cut = nand.table;
  cut.index = {0.08, 0.3, 1.5};
  cut.values = {0.0027, 0.0028, 0.003};
  std::vector<Receiver> receivers = {{"u_nand:A", cut, 0.00224, 1.0}, {"u_aoi:B1", aoi.table, 0.00208, 1.0}};
  CHECK_THROWS_WITH(solve_an(receivers, 0.01), ContainsSubstring("net an: u_nand (sm_nand2_1) pin A") &&
                                                    ContainsSubstring("sink slew 0.0") &&
                                                    ContainsSubstring("outside the index, 0.08 to 1.5 ns"));

  // and above its end
  cut.index = {0.001, 0.005, 0.04};
  receivers[0].table = cut;
  CHECK_THROWS_WITH(solve_an(receivers, 0.6), ContainsSubstring("u_nand (sm_nand2_1) pin A") &&
                                                   ContainsSubstring("outside the index, 0.001 to 0.04 ns"));
}

TEST_CASE("partial side levels and a level for no input fail naming the instance", "[ceff][receiver][errors]") {
  CHECK_THROWS_WITH(choose_receiver(cell("sm_a21oi_1"), "u_aoi", "B1", true, {{"A1", true}}),
                    ContainsSubstring("u_aoi (sm_a21oi_1) pin B1") &&
                        ContainsSubstring("given for A1 but not for A2"));
  CHECK_THROWS_WITH(choose_receiver(cell("sm_a21oi_1"), "u_aoi", "B1", true, {{"A2", false}}),
                    ContainsSubstring("u_aoi (sm_a21oi_1) pin B1") &&
                        ContainsSubstring("given for A2 but not for A1"));
  CHECK_THROWS_WITH(choose_receiver(cell("sm_nand2_1"), "u_nand", "A", true, {{"B", true}, {"C", true}}),
                    ContainsSubstring("u_nand (sm_nand2_1) pin A") && ContainsSubstring("C, which is no input"));
  CHECK_THROWS_WITH(choose_receiver(cell("sm_nand2_1"), "u_nand", "Q", true, {}),
                    ContainsSubstring("u_nand (sm_nand2_1) pin Q") && ContainsSubstring("no input pin Q"));

  // the sink's own level is not used
  CHECK(choose_receiver(cell("sm_nand2_1"), "u_nand", "A", true, {{"A", false}, {"B", true}}).state == kSwitching);
}

TEST_CASE("the side levels pick the when of the switching group, and a disabled output holds", "[ceff][receiver]") {
  auto a21oi = [](bool a1, bool a2, bool rising) {
    return choose_receiver(cell("sm_a21oi_1"), "u_aoi", "B1", rising, {{"A1", a1}, {"A2", a2}});
  };
  CHECK_THAT(a21oi(false, false, true).table.where, ContainsSubstring("when !A1&!A2, receiver_capacitance1_rise"));
  CHECK_THAT(a21oi(false, true, false).table.where, ContainsSubstring("when !A1&A2, receiver_capacitance1_fall"));
  CHECK_THAT(a21oi(true, false, true).table.where, ContainsSubstring("when A1&!A2"));
  CHECK(a21oi(true, true, true).state == kHolding);

  // sm_tbuf_4: A moves Z only while EN is high; a buffer and an inverter switch without side levels
  CHECK(choose_receiver(cell("sm_tbuf_4"), "u_tbuf", "A", true, {{"EN", true}}).state == kSwitching);
  CHECK(choose_receiver(cell("sm_tbuf_4"), "u_tbuf", "A", true, {{"EN", false}}).state == kHolding);
  CHECK(choose_receiver(cell("sm_buf_8"), "u_drv", "A", false, {}).state == kSwitching);
}

TEST_CASE("the receiver table between its points", "[ceff][receiver][table]") {
  ReceiverTable table{"u_x (sm_x) pin A", {0.01, 0.05, 0.2, 1.0}, {0.0021, 0.0024, 0.0033, 0.0029}};

  // at the points, off the grid inside, and in the last interval, where the values fall
  CHECK(receiver_value(table, 0.01) == Approx(0.0021).epsilon(1e-12));
  CHECK(receiver_value(table, 0.2) == Approx(0.0033).epsilon(1e-12));
  CHECK(receiver_value(table, 1.0) == Approx(0.0029).epsilon(1e-12));
  CHECK(receiver_value(table, 0.03) == Approx(0.00225).epsilon(1e-12));
  CHECK(receiver_value(table, 0.1) == Approx(0.0027).epsilon(1e-12));
  CHECK(receiver_value(table, 0.6) == Approx(0.0031).epsilon(1e-12));
  CHECK(receiver_value(table, 0.9) == Approx(0.00295).epsilon(1e-12));

  // just past either end
  CHECK_THROWS_WITH(receiver_value(table, 0.0099), ContainsSubstring("u_x (sm_x) pin A") &&
                                                       ContainsSubstring("sink slew 0.0099 ns") &&
                                                       ContainsSubstring("0.01 to 1 ns"));
  CHECK_THROWS_WITH(receiver_value(table, 1.0001), ContainsSubstring("sink slew 1.0001 ns"));
}

TEST_CASE("without side levels a sink takes the default group's switching value", "[ceff][receiver]") {
  auto nand = choose_receiver(cell("sm_nand2_1"), "u_nand", "A", true, {});
  auto aoi = choose_receiver(cell("sm_a21oi_1"), "u_aoi", "B1", false, {});
  CHECK(nand.state == kNoSideState);
  CHECK(aoi.state == kNoSideState);
  CHECK_THAT(nand.table.where, ContainsSubstring("timing group of Y, receiver_capacitance1_rise"));
  CHECK_THAT(aoi.table.where, ContainsSubstring("timing group of Y, receiver_capacitance1_fall"));

  // the default group of sm_a21oi_1 is the one without when, not one of the three with
  auto conditional = choose_receiver(cell("sm_a21oi_1"), "u_aoi", "B1", false, {{"A1", true}, {"A2", false}});
  CHECK(receiver_value(aoi.table, 0.1) != Approx(receiver_value(conditional.table, 0.1)).epsilon(1e-3));
}

TEST_CASE("smceff writes the receiver state, loads and passes of every sink row", "[ceff][receiver][smceff]") {
  SECTION("no side levels") {
    REQUIRE(run_smceff("none", "") == 0);
    auto rows = read_csv(std::string(SM_BINARY_DIR) + "/ceff_receiver_test/none.csv");
    REQUIRE(rows.size() == 8);
    std::map<std::string, std::string> state = {{"u_nand:A", kNoSideState}, {"u_aoi:B1", kNoSideState},
                                                {"u_drv:A", kSwitching}, {"u_tbuf:A", kNoSideState}};
    std::map<std::string, std::pair<std::string, std::string>> pin = {
        {"u_nand:A", {"sm_nand2_1", "A"}}, {"u_aoi:B1", {"sm_a21oi_1", "B1"}},
        {"u_drv:A", {"sm_buf_8", "A"}}, {"u_tbuf:A", {"sm_tbuf_4", "A"}}};
    for (const auto &row : rows) {
      INFO(row.at("net") << " " << row.at("edge") << " " << row.at("sink"));
      const auto &[cell_name, pin_name] = pin.at(row.at("sink"));
      auto instance = row.at("sink").substr(0, row.at("sink").find(':'));
      bool rising = row.at("edge") == "rise";
      CHECK(row.at("sink_load") == "receiver");
      CHECK(row.at("receiver_state") == state.at(row.at("sink")));
      CHECK(std::stod(row.at("pin_pf")) ==
            Approx(sm::liberty::number_of(*cell(cell_name).group("pin", pin_name),
                                          rising ? "rise_capacitance" : "fall_capacitance")));
      auto table = choose_receiver(cell(cell_name), instance, pin_name, rising, {}).table;
      CHECK(std::stod(row.at("receiver_pf")) == Approx(receiver_value(table, std::stod(row.at("slew_ns")))).epsilon(1e-3));
      CHECK(std::stoi(row.at("receiver_passes")) >= 2);
    }
  }

  SECTION("side levels that hold every sink") {
    REQUIRE(run_smceff("held", "--side u_nand:B=0 --side u_aoi:A1=1 --side u_aoi:A2=1 --side u_tbuf:EN=0") == 0);
    auto rows = read_csv(std::string(SM_BINARY_DIR) + "/ceff_receiver_test/held.csv");
    REQUIRE(rows.size() == 8);
    for (const auto &row : rows)
      CHECK(row.at("receiver_state") == (row.at("sink") == "u_drv:A" ? kSwitching : kHolding));
  }

  SECTION("settled pin capacitance") {
    REQUIRE(run_smceff("settled", "--sink-load settled") == 0);
    auto rows = read_csv(std::string(SM_BINARY_DIR) + "/ceff_receiver_test/settled.csv");
    REQUIRE(rows.size() == 8);
    for (const auto &row : rows) {
      CHECK(row.at("sink_load") == "settled");
      CHECK(row.at("receiver_state").empty());
      CHECK(row.at("receiver_pf").empty());
      CHECK(row.at("receiver_passes").empty());
      CHECK(!row.at("pin_pf").empty());
    }
  }

  SECTION("refused command lines") {
    CHECK(run_smceff("partial", "--side u_aoi:A1=1") != 0);
    CHECK_THAT(smceff_output("partial"), ContainsSubstring("u_aoi (sm_a21oi_1) pin B1") &&
                                             ContainsSubstring("given for A1 but not for A2"));
    CHECK(run_smceff("settled_side", "--sink-load settled --side u_nand:B=1") != 0);
    CHECK_THAT(smceff_output("settled_side"), ContainsSubstring("side levels serve only the receiver loads"));
    CHECK(run_smceff("level", "--side u_nand:B=2") != 0);
    CHECK_THAT(smceff_output("level"), ContainsSubstring("u_nand:B=2 is not INSTANCE:PIN=0 or INSTANCE:PIN=1"));
    CHECK(run_smceff("twice", "--side u_nand:B=1 --side u_nand:B=0") != 0);
    CHECK_THAT(smceff_output("twice"), ContainsSubstring("u_nand:B is given twice"));
    CHECK(run_smceff("nopin", "--side u_nand:Q=1") != 0);
    CHECK_THAT(smceff_output("nopin"), ContainsSubstring("u_nand:Q names no input of sm_nand2_1"));
    CHECK(run_smceff("noinstance", "--side u_none:A=1") != 0);
    CHECK_THAT(smceff_output("noinstance"), ContainsSubstring("instance u_none"));
    CHECK(run_smceff("mode", "--sink-load lumped") != 0);
  }
}
