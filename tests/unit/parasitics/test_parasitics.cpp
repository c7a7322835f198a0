#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "deck/deck.hpp"
#include "parasitics/parasitics.hpp"

using namespace sm::parasitics;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

Approx close(double value) { return Approx(value).epsilon(1e-9).margin(0); }

struct TemporaryFolder {
  TemporaryFolder() {
    std::string pattern = (fs::temp_directory_path() / "sm-parasitics-XXXXXX").string();
    REQUIRE(mkdtemp(pattern.data()) != nullptr);
    path = pattern;
  }
  ~TemporaryFolder() {
    std::error_code error;
    fs::remove_all(path, error);
  }
  std::string write(const std::string &name, const std::string &text) const {
    std::string file = (path / name).string();
    std::ofstream(file) << text;
    return file;
  }
  fs::path path;
};

std::string file_text(const std::string &path) { return sm::deck::read_text(path); }

std::string kit_lef(const std::string &variant) {
  return sm::deck::pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__" + variant + ".tlef";
}

const std::string kCases = SM_SOURCE_DIR "/tests/cases/parasitics/";
const std::string kBlock = std::string(SM_SOURCE_DIR) + "/macro/sampledmacro.v";

// a made-up technology with round values, so that the hand calculations below stay readable
std::string test_lef(const std::string &m1_rpersq = "0.2", const std::string &units = "  CAPACITANCE PICOFARADS 1 ;\n"
                                                                                      "  RESISTANCE OHMS 1 ;\n") {
  return "VERSION 5.7 ;\n"
         "UNITS\n"
         "  TIME NANOSECONDS 1 ;\n" +
         units +
         "  DATABASE MICRONS 1000 ;\n"
         "END UNITS\n"
         "\n"
         "PROPERTYDEFINITIONS\n"
         "  LAYER LEF58_TYPE STRING ;\n"
         "END PROPERTYDEFINITIONS\n"
         "\n"
         "LAYER nwell\n"
         "  TYPE MASTERSLICE ;\n"
         "  PROPERTY LEF58_TYPE \"TYPE NWELL ;\" ;\n"
         "END nwell\n"
         "\n"
         "LAYER m1\n"
         "  TYPE ROUTING ;\n"
         "  WIDTH 0.2 ;  # minimum\n"
         "  SPACINGTABLE\n"
         "     PARALLELRUNLENGTH 0\n"
         "     WIDTH 0 0.2 ;\n"
         "  EDGECAPACITANCE 45E-6 ;\n"
         "  CAPACITANCE CPERSQDIST 30E-6 ;\n"
         "  RESISTANCE RPERSQ " +
         m1_rpersq +
         " ;\n"
         "END m1\n"
         "\n"
         "LAYER v1\n"
         "  TYPE CUT ;\n"
         "  RESISTANCE 5.0 ;\n"
         "END v1\n"
         "\n"
         "VIA V1_A DEFAULT\n"
         "  LAYER v1 ;\n"
         "  RECT -0.1 -0.1 0.1 0.1 ;\n"
         "END V1_A\n"
         "\n"
         "END LIBRARY\n";
}

std::string routes_text(const std::string &nets) {
  return "[technology]\n"
         "nominal = \"test.tlef\"\n\n" +
         nets;
}

std::string segment(const std::string &from, const std::string &to, double length, double width, int sections = 1,
                    const std::string &layer = "m1") {
  return "[[net.segment]]\nfrom = \"" + from + "\"\nto = \"" + to + "\"\nlayer = \"" + layer +
         "\"\nlength_um = " + std::to_string(length) + "\nwidth_um = " + std::to_string(width) +
         "\nsections = " + std::to_string(sections) + "\n\n";
}

std::string net_header(const std::string &name, const std::string &driver) {
  return "[[net]]\nname = \"" + name + "\"\ndriver = \"" + driver + "\"\n\n";
}

// a routes file in its own folder beside the test technology
struct RouteCase {
  explicit RouteCase(const std::string &nets, const std::string &lef = test_lef()) {
    folder.write("test.tlef", lef);
    path = folder.write("routes.toml", routes_text(nets));
  }
  std::vector<RcNet> build() const { return build_nets(read_routes(path), "nominal"); }
  TemporaryFolder folder;
  std::string path;
};

const RcNet &find_net(const std::vector<RcNet> &nets, const std::string &name) {
  auto found = std::find_if(nets.begin(), nets.end(), [&](const RcNet &net) { return net.name == name; });
  REQUIRE(found != nets.end());
  return *found;
}

double resistance_between(const RcNet &net, const std::string &a, const std::string &b) {
  for (const auto &[x, y, kohm] : net.resistors)
    if ((x == a && y == b) || (x == b && y == a)) return kohm;
  FAIL("no resistor " + a + " to " + b + " on net " + net.name);
  return 0;
}

const std::vector<std::pair<std::string, char>> kPorts = {{"A", 'I'}, {"B", 'I'}, {"S", 'I'},
                                                          {"EN", 'I'}, {"Y", 'O'}, {"Z", 'O'}};

std::string replace(std::string text, const std::string &from, const std::string &to) {
  auto at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

const std::string kSpefHeader =
    "*SPEF \"IEEE 1481-1998\"\n"
    "*DESIGN \"case\"\n"
    "*DATE \"none\"\n"
    "*VENDOR \"none\"\n"
    "*PROGRAM \"none\"\n"
    "*VERSION \"1\"\n"
    "*DESIGN_FLOW \"MISSING_NETS\"\n"
    "*DIVIDER /\n"
    "*DELIMITER :\n"
    "*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 NS\n"
    "*C_UNIT 1 FF\n"
    "*R_UNIT 1 OHM\n"
    "*L_UNIT 1 HENRY\n"
    "\n"
    "*PORTS\n"
    "A I\n"
    "Y O\n"
    "\n";

// net n1 from u1:Y through n1:1 to u2:A, on lines 20 to 30 after the header's 19
const std::string kSpefNet =
    "*D_NET n1 3.5\n"
    "*CONN\n"
    "*I u1:Y O\n"
    "*I u2:A I\n"
    "*CAP\n"
    "1 u1:Y 1.5\n"
    "2 n1:1 2\n"
    "*RES\n"
    "1 u1:Y n1:1 10\n"
    "2 n1:1 u2:A 20\n"
    "*END\n";

}  // namespace

// technology LEF

TEST_CASE("the kit's nominal technology LEF gives met1's sheet resistance and capacitances") {
  auto layers = read_technology_lef(kit_lef("nom"));
  REQUIRE(layers.count("met1"));
  CHECK(layers.at("met1").rpersq == close(0.125));
  CHECK(layers.at("met1").cpersqdist == close(25.7784E-6));
  CHECK(layers.at("met1").edgecapacitance == close(40.567E-6));

  for (const char *layer : {"li1", "met1", "met2", "met3", "met4", "met5"}) CHECK(layers.count(layer) == 1);
  CHECK(layers.count("mcon") == 0);
  CHECK(layers.count("nwell") == 0);
  CHECK(layers.size() == 6);

  // the corner files differ in sheet resistance, in opposite directions
  auto max = read_technology_lef(kit_lef("max"));
  auto min = read_technology_lef(kit_lef("min"));
  CHECK(max.at("met1").rpersq > layers.at("met1").rpersq);
  CHECK(min.at("met1").rpersq < layers.at("met1").rpersq);
}

TEST_CASE("a technology LEF of made-up values is read, and a garbled one throws with its line") {
  TemporaryFolder folder;
  auto good = read_technology_lef(folder.write("good.tlef", test_lef()));
  REQUIRE(good.size() == 1);
  CHECK(good.at("m1").rpersq == close(0.2));
  CHECK(good.at("m1").cpersqdist == close(30E-6));
  CHECK(good.at("m1").edgecapacitance == close(45E-6));

  // RESISTANCE RPERSQ is on line 26
  auto garbled = folder.write("garbled.tlef", test_lef("0.2x"));
  CHECK_THROWS_WITH(read_technology_lef(garbled), ContainsSubstring("garbled.tlef:26") && ContainsSubstring("0.2x"));
  CHECK_THROWS_WITH(read_technology_lef(folder.write("zero.tlef", test_lef("0"))), ContainsSubstring("not above zero"));

  auto no_edge = replace(test_lef(), "  EDGECAPACITANCE 45E-6 ;\n", "");
  CHECK_THROWS_WITH(read_technology_lef(folder.write("edge.tlef", no_edge)),
                    ContainsSubstring("edge.tlef") && ContainsSubstring("m1 has no EDGECAPACITANCE"));

  auto femto = test_lef("0.2", "  CAPACITANCE FEMTOFARADS 1 ;\n  RESISTANCE OHMS 1 ;\n");
  CHECK_THROWS_WITH(read_technology_lef(folder.write("femto.tlef", femto)), ContainsSubstring("PICOFARADS 1"));
  auto kilo = test_lef("0.2", "  CAPACITANCE PICOFARADS 1 ;\n  RESISTANCE OHMS 1000 ;\n");
  CHECK_THROWS_WITH(read_technology_lef(folder.write("kilo.tlef", kilo)), ContainsSubstring("OHMS 1"));
  auto no_units = test_lef("0.2", "");
  CHECK_THROWS_WITH(read_technology_lef(folder.write("units.tlef", no_units)), ContainsSubstring("UNITS must state"));

  CHECK_THROWS_WITH(read_technology_lef(folder.write("open.tlef", replace(test_lef(), "END m1\n", ""))),
                    ContainsSubstring("open.tlef"));
  CHECK_THROWS_WITH(read_technology_lef((folder.path / "absent.tlef").string()), ContainsSubstring("absent.tlef"));
}

// routes

TEST_CASE("one segment's resistance and capacitance by hand") {
  RouteCase routes(net_header("n1", "u1:Y") + segment("u1:Y", "u2:A", 50.0, 0.25));
  auto nets = routes.build();
  REQUIRE(nets.size() == 1);
  const RcNet &net = nets[0];

  // R = 0.2 * 50 / 0.25 = 40 ohm, C = 30e-6 * 50 * 0.25 + 45e-6 * 2 * 50 = 4.875e-3 pF
  REQUIRE(net.resistors.size() == 1);
  CHECK(resistance_between(net, "u1:Y", "u2:A") == close(0.040));
  CHECK(net.capacitance.size() == 2);
  CHECK(net.capacitance.at("u1:Y") == close(4.875e-3 / 2));
  CHECK(net.capacitance.at("u2:A") == close(4.875e-3 / 2));
  CHECK(net.total_pf == close(4.875e-3));
  CHECK(net.total_kohm == close(0.040));
  CHECK(net.driver == "u1:Y");
  CHECK(net.pins == std::vector<std::pair<std::string, char>>{{"u1:Y", 'O'}, {"u2:A", 'I'}});
}

TEST_CASE("a ladder of 20 sections keeps the segment's totals and adds the load at its far end") {
  // a stub to y:1 first, so that the ladder's nodes are numbered on from 2
  RouteCase routes(net_header("y", "u1:X") + segment("u1:X", "y:1", 1.0, 0.2) + segment("Y", "y:1", 400.0, 0.2, 20) +
                   "[[net.load]]\nnode = \"Y\"\ncapacitance_ff = 120.0\n");
  auto nets = routes.build();
  const RcNet &net = find_net(nets, "y");

  // stub: R = 1 ohm, C = 30e-6 * 0.2 + 45e-6 * 2 = 9.6e-5 pF
  // ladder: R = 0.2 * 400 / 0.2 = 400 ohm, C = 30e-6 * 80 + 45e-6 * 800 = 0.0384 pF
  double stub_pf = 9.6e-5, ladder_pf = 0.0384, load_pf = 0.120;
  CHECK(net.resistors.size() == 21);
  CHECK(net.capacitance.size() == 22);
  CHECK(net.total_kohm == close(0.001 + 0.400));
  CHECK(net.total_pf == close(stub_pf + ladder_pf + load_pf));

  double ladder_kohm = 0, ladder_nodes_pf = 0;
  for (const auto &[a, b, kohm] : net.resistors)
    if (a != "u1:X" && b != "u1:X") ladder_kohm += kohm;
  for (const auto &[node, value] : net.capacitance)
    if (node != "u1:X") ladder_nodes_pf += value;
  CHECK(ladder_kohm == close(0.400));
  CHECK(ladder_nodes_pf == close(stub_pf / 2 + ladder_pf + load_pf));

  // sections run from y:1, the end nearer the driver, through y:2 ... y:20 to the port
  CHECK(resistance_between(net, "y:1", "y:2") == close(0.400 / 20));
  CHECK(resistance_between(net, "y:19", "y:20") == close(0.400 / 20));
  CHECK(resistance_between(net, "y:20", "Y") == close(0.400 / 20));
  CHECK(net.capacitance.count("y:21") == 0);
  CHECK(net.capacitance.at("y:10") == close(ladder_pf / 20));
  CHECK(net.capacitance.at("y:1") == close(stub_pf / 2 + ladder_pf / 40));
  CHECK(net.capacitance.at("Y") == close(ladder_pf / 40 + load_pf));
  CHECK(net.capacitance.at("u1:X") == close(stub_pf / 2));
  CHECK(net.pins == std::vector<std::pair<std::string, char>>{{"u1:X", 'O'}, {"Y", 'O'}});
}

TEST_CASE("a net that is not a tree, or a bad segment, throws naming the file and net") {
  std::string good = net_header("n1", "u1:Y") + segment("u1:Y", "n1:1", 5, 0.2) + segment("n1:1", "u2:A", 5, 0.2);

  RouteCase loop(net_header("n1", "u1:Y") + segment("u1:Y", "n1:1", 5, 0.2) + segment("n1:1", "u2:A", 5, 0.2) +
                 segment("u2:A", "u1:Y", 5, 0.2));
  CHECK_THROWS_WITH(read_routes(loop.path), ContainsSubstring("routes.toml: net n1, segment 3") &&
                                                ContainsSubstring("loop"));
  RouteCase self(net_header("n1", "u1:Y") + segment("u1:Y", "u1:Y", 5, 0.2));
  CHECK_THROWS_WITH(read_routes(self.path), ContainsSubstring("net n1") && ContainsSubstring("loop"));

  RouteCase apart(net_header("n1", "u1:Y") + segment("u1:Y", "n1:1", 5, 0.2) + segment("n1:2", "u2:A", 5, 0.2));
  CHECK_THROWS_WITH(read_routes(apart.path), ContainsSubstring("routes.toml: net n1") &&
                                                 ContainsSubstring("n1:2 is not connected to the driver u1:Y"));

  // the same faults in routes built in code, which build_nets checks on its own
  Routes in_code = read_routes(RouteCase(good).path);
  in_code.source = "in_code.toml";
  in_code.technology["nominal"] = kit_lef("nom");
  in_code.nets[0].segments[0].layer = "met1";
  in_code.nets[0].segments[1].layer = "met1";
  CHECK_NOTHROW(build_nets(in_code, "nominal"));
  Routes looped = in_code;
  looped.nets[0].segments.push_back({"u2:A", "u1:Y", "met1", 5, 0.2, 1});
  CHECK_THROWS_WITH(build_nets(looped, "nominal"), ContainsSubstring("in_code.toml: net n1") &&
                                                       ContainsSubstring("loop"));
  Routes detached = in_code;
  detached.nets[0].segments.push_back({"u3:A", "n1:7", "met1", 5, 0.2, 1});
  CHECK_THROWS_WITH(build_nets(detached, "nominal"), ContainsSubstring("in_code.toml: net n1") &&
                                                         ContainsSubstring("not connected to the driver"));

  RouteCase driverless(net_header("n1", "u9:Y") + segment("u1:Y", "u2:A", 5, 0.2));
  CHECK_THROWS_WITH(read_routes(driverless.path), ContainsSubstring("net n1: driver u9:Y is on no segment"));
  RouteCase zero_length(net_header("n1", "u1:Y") + segment("u1:Y", "u2:A", 0, 0.2));
  CHECK_THROWS_WITH(read_routes(zero_length.path), ContainsSubstring("net n1, segment 1: length_um"));
  RouteCase negative_width(net_header("n1", "u1:Y") + segment("u1:Y", "u2:A", 5, -0.2));
  CHECK_THROWS_WITH(read_routes(negative_width.path), ContainsSubstring("net n1, segment 1: width_um"));
  RouteCase no_sections(net_header("n1", "u1:Y") + segment("u1:Y", "u2:A", 5, 0.2, 0));
  CHECK_THROWS_WITH(read_routes(no_sections.path), ContainsSubstring("net n1, segment 1: sections"));
  RouteCase stray_load(good + "[[net.load]]\nnode = \"u5:A\"\ncapacitance_ff = 1.0\n");
  CHECK_THROWS_WITH(read_routes(stray_load.path), ContainsSubstring("net n1: load node u5:A is on no segment"));
  RouteCase borrowed(good + net_header("n2", "u3:Y") + segment("u3:Y", "n1:1", 5, 0.2));
  CHECK_THROWS_WITH(read_routes(borrowed.path), ContainsSubstring("net n2") &&
                                                    ContainsSubstring("internal node of net n1"));
  RouteCase twice(good + good);
  CHECK_THROWS_WITH(read_routes(twice.path), ContainsSubstring("net n1 twice"));

  RouteCase typo(replace(good, "length_um", "lenght_um"));
  CHECK_THROWS_WITH(read_routes(typo.path), ContainsSubstring("net n1, segment 1: unknown key lenght_um"));
  RouteCase text_length(replace(good, "length_um = 5.000000", "length_um = \"5\""));
  CHECK_THROWS_WITH(read_routes(text_length.path), ContainsSubstring("net n1, segment 1: missing or mistyped key length_um"));
  RouteCase broken(good + "[[net\n");
  CHECK_THROWS_WITH(read_routes(broken.path), ContainsSubstring("routes.toml:"));
  TemporaryFolder empty;
  auto absent = (empty.path / "absent.toml").string();
  CHECK_THROWS_WITH(read_routes(absent), ContainsSubstring("absent.toml"));
}

TEST_CASE("a layer or corner that the technology lacks throws naming the file and net") {
  RouteCase other_layer(net_header("n1", "u1:Y") + segment("u1:Y", "u2:A", 5, 0.2, 1, "m7"));
  CHECK_THROWS_WITH(other_layer.build(), ContainsSubstring("routes.toml: net n1, segment 1: layer m7") &&
                                             ContainsSubstring("test.tlef"));
  CHECK_THROWS_WITH(build_nets(read_routes(other_layer.path), "slow"),
                    ContainsSubstring("routes.toml: no technology LEF for corner slow"));

  RouteCase garbled(net_header("n1", "u1:Y") + segment("u1:Y", "u2:A", 5, 0.2), test_lef("1.2.5"));
  CHECK_THROWS_WITH(garbled.build(), ContainsSubstring("routes.toml: corner nominal") &&
                                         ContainsSubstring("test.tlef:26: garbled number '1.2.5'"));

  RouteCase unset(net_header("n1", "u1:Y") + segment("u1:Y", "u2:A", 5, 0.2));
  Routes routes = read_routes(unset.path);
  routes.technology["nominal"] = "$SM_PARASITICS_UNSET_ROOT/test.tlef";
  unsetenv("SM_PARASITICS_UNSET_ROOT");
  CHECK_THROWS_WITH(build_nets(routes, "nominal"), ContainsSubstring("SM_PARASITICS_UNSET_ROOT"));
}

// SPEF

TEST_CASE("SPEF written from the routes reads back the same networks") {
  auto routes = read_routes(kCases + "routes.toml");
  auto nets = build_nets(routes, "tt_025C_1v80");
  std::string text = write_spef(nets, kPorts, "tt_025C_1v80");
  CHECK(text == write_spef(nets, kPorts, "tt_025C_1v80"));
  CHECK(text.rfind("*SPEF \"IEEE 1481-1998\"\n*DESIGN \"sampledmacro\"\n", 0) == 0);
  CHECK_THAT(text, ContainsSubstring("*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"));
  CHECK_THAT(text, ContainsSubstring("// routed nets: an m y_drv\n// all other nets are ideal\n"));
  CHECK_THAT(text, ContainsSubstring("*PORTS\nA I\nB I\nS I\nEN I\nY O\nZ O\n"));
  CHECK_THAT(text, ContainsSubstring("*CONN\n*I u_drv:X O\n*P Y O\n"));

  TemporaryFolder folder;
  auto back = read_spef(folder.write("sampledmacro.spef", text));
  REQUIRE(back.size() == nets.size());
  for (std::size_t n = 0; n < nets.size(); ++n) {
    const RcNet &written = nets[n], &read = back[n];
    INFO("net " << written.name);
    CHECK(read.name == written.name);
    CHECK(read.driver == written.driver);
    CHECK(read.pins == written.pins);
    CHECK(read.total_pf == close(written.total_pf));
    CHECK(read.total_kohm == close(written.total_kohm));
    REQUIRE(read.capacitance.size() == written.capacitance.size());
    for (const auto &[node, value] : written.capacitance) {
      INFO("node " << node);
      REQUIRE(read.capacitance.count(node));
      CHECK(read.capacitance.at(node) == close(value));
    }
    REQUIRE(read.resistors.size() == written.resistors.size());
    for (std::size_t r = 0; r < written.resistors.size(); ++r) {
      CHECK(std::get<0>(read.resistors[r]) == std::get<0>(written.resistors[r]));
      CHECK(std::get<1>(read.resistors[r]) == std::get<1>(written.resistors[r]));
      CHECK(std::get<2>(read.resistors[r]) == close(std::get<2>(written.resistors[r])));
    }
  }
  CHECK(compare_totals(nets, back, 0.01).empty());

  // the ladder net of the case file: at least 20 sections and the far-end plate
  const RcNet &ladder = find_net(nets, "y_drv");
  CHECK(ladder.resistors.size() >= 21);
  CHECK(ladder.capacitance.at("Y") > 0.100);
}

TEST_CASE("the corners' wires follow their technology files") {
  auto routes = read_routes(kCases + "routes.toml");
  auto tt = build_nets(routes, "tt_025C_1v80");
  auto ss = build_nets(routes, "ss_100C_1v60");
  auto ff = build_nets(routes, "ff_n40C_1v95");
  auto nominal = read_technology_lef(kit_lef("nom"));

  // the short net by hand from the nominal file: three met1 segments of 13.5 um in all
  const Technology &met1 = nominal.at("met1");
  double length = 4.0 + 2.5 + 7.0, width = 0.14;
  const RcNet &an = find_net(tt, "an");
  CHECK(an.total_kohm == close(met1.rpersq * length / width / 1000));
  CHECK(an.total_pf == close(met1.cpersqdist * length * width + met1.edgecapacitance * 2 * length));

  for (const char *name : {"an", "m", "y_drv"}) {
    INFO("net " << name);
    CHECK(find_net(ss, name).total_kohm > find_net(tt, name).total_kohm);
    CHECK(find_net(ff, name).total_kohm < find_net(tt, name).total_kohm);
  }
}

TEST_CASE("capacitance read in PF over values meant in fF is caught by the comparison of totals") {
  auto nets = build_nets(read_routes(kCases + "routes.toml"), "tt_025C_1v80");
  std::string text = replace(write_spef(nets, kPorts, "tt_025C_1v80"), "*C_UNIT 1 FF", "*C_UNIT 1 PF");
  TemporaryFolder folder;
  auto wrong = read_spef(folder.write("wrong.spef", text));
  for (std::size_t n = 0; n < nets.size(); ++n) {
    CHECK(wrong[n].total_pf == close(1000 * nets[n].total_pf));
    CHECK(wrong[n].total_kohm == close(nets[n].total_kohm));
  }
  auto failures = compare_totals(nets, wrong, 0.01);
  REQUIRE(failures.size() == 3);
  CHECK_THAT(failures[0], ContainsSubstring("net an: total capacitance"));

  auto in_kohm = read_spef(folder.write("kohm.spef", replace(write_spef(nets, kPorts, "tt_025C_1v80"),
                                                             "*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")));
  CHECK(in_kohm[0].total_kohm == close(1000 * nets[0].total_kohm));
  CHECK(compare_totals(nets, in_kohm, 0.01).size() == 3);
}

TEST_CASE("totals apart by just under 1% pass and by just over fail, in both directions") {
  RcNet routed;
  routed.name = "n1";
  routed.total_pf = 0.250;
  routed.total_kohm = 1.5;

  for (double factor : {1.0099, 0.9901}) {
    RcNet spef = routed;
    spef.total_pf *= factor;
    spef.total_kohm *= factor;
    INFO("factor " << factor);
    CHECK(compare_totals({routed}, {spef}, 0.01).empty());
  }
  for (double factor : {1.0101, 0.9899}) {
    INFO("factor " << factor);
    RcNet capacitance = routed;
    capacitance.total_pf *= factor;
    auto failures = compare_totals({routed}, {capacitance}, 0.01);
    REQUIRE(failures.size() == 1);
    CHECK_THAT(failures[0], ContainsSubstring("net n1: total capacitance"));

    RcNet resistance = routed;
    resistance.total_kohm *= factor;
    failures = compare_totals({routed}, {resistance}, 0.01);
    REQUIRE(failures.size() == 1);
    CHECK_THAT(failures[0], ContainsSubstring("net n1: total resistance"));
  }

  RcNet other = routed;
  other.name = "n2";
  auto failures = compare_totals({routed}, {other}, 0.01);
  REQUIRE(failures.size() == 2);
  CHECK_THAT(failures[0], ContainsSubstring("net n1: routed but not in the SPEF"));
  CHECK_THAT(failures[1], ContainsSubstring("net n2: in the SPEF but not routed"));
}

TEST_CASE("SPEF from another writer, in pF and kOhm with comments and coordinates") {
  std::string text = replace(replace(kSpefHeader, "*C_UNIT 1 FF", "*C_UNIT 1 PF"), "*R_UNIT 1 OHM", "*R_UNIT 1 KOHM") +
                     "/* block\n   comment */\n"
                     "*D_NET n1 0.0035 *V 1\n"
                     "*CONN\n"
                     "*P A I *C 0.0 1.5\n"
                     "*I u2:A I *C 3.0 1.5 *L 0.002 *D sm_inv_2\n"
                     "*N n1:1 *C 1.0 1.5\n"
                     "*CAP\n"
                     "1 A 0.0015 // near end\n"
                     "2 n1:1 0.002\n"
                     "*RES\n"
                     "1 A n1:1 0.01\n"
                     "2 n1:1 u2:A 0.02\n"
                     "*END\n";
  TemporaryFolder folder;
  auto nets = read_spef(folder.write("other.spef", text));
  REQUIRE(nets.size() == 1);
  const RcNet &net = nets[0];
  CHECK(net.driver == "A");
  CHECK(net.pins == std::vector<std::pair<std::string, char>>{{"A", 'I'}, {"u2:A", 'I'}});
  CHECK(net.total_pf == close(0.0035));
  CHECK(net.capacitance.at("A") == close(0.0015));
  CHECK(net.capacitance.at("n1:1") == close(0.002));
  CHECK(net.total_kohm == close(0.03));
  CHECK(resistance_between(net, "n1:1", "u2:A") == close(0.02));

  auto scaled = read_spef(folder.write("scaled.spef", replace(kSpefHeader, "*C_UNIT 1 FF", "*C_UNIT 10 FF") + kSpefNet));
  CHECK(scaled[0].total_pf == close(0.035));
  CHECK(scaled[0].capacitance.at("u1:Y") == close(0.015));
  CHECK(scaled[0].total_kohm == close(0.030));
}

TEST_CASE("a missing or garbled SPEF throws with the line") {
  TemporaryFolder folder;
  auto good = read_spef(folder.write("good.spef", kSpefHeader + kSpefNet));
  REQUIRE(good.size() == 1);
  CHECK(good[0].total_pf == close(0.0035));
  CHECK(good[0].total_kohm == close(0.030));

  auto fails = [&](const std::string &name, const std::string &text, const std::string &message) {
    INFO(name);
    CHECK_THROWS_WITH(read_spef(folder.write(name, text)), ContainsSubstring(name + ":") && ContainsSubstring(message));
  };
  CHECK_THROWS_WITH(read_spef((folder.path / "absent.spef").string()), ContainsSubstring("absent.spef"));
  fails("number.spef", kSpefHeader + replace(kSpefNet, "2 n1:1 2\n", "2 n1:1 2.O\n"), ":26: garbled number '2.O'");
  fails("total.spef", kSpefHeader + replace(kSpefNet, "*D_NET n1 3.5", "*D_NET n1 3,5"), ":20: garbled number");
  fails("keyword.spef", kSpefHeader + replace(kSpefNet, "*RES\n", "*RESISTORS\n"), ":27: unknown or unsupported keyword *RESISTORS");
  fails("stray.spef", kSpefHeader + replace(kSpefNet, "2 n1:1 u2:A 20", "2 n1:1 u9:A 20"),
        ":29: node u9:A is neither a *CONN pin of net n1");
  std::string second = "*D_NET n2 1\n*CONN\n*I u3:Y O\n*I u4:A I\n*CAP\n1 u3:Y 1\n*RES\n1 u3:Y u4:A 5\n*END\n";
  CHECK(read_spef(folder.write("two.spef", kSpefHeader + kSpefNet + second)).size() == 2);
  fails("other_net.spef", kSpefHeader + kSpefNet + replace(second, "1 u3:Y u4:A 5", "1 u3:Y n1:1 5"),
        ":38: node n1:1 is neither a *CONN pin of net n2");
  fails("shared_pin.spef", kSpefHeader + kSpefNet + replace(second, "*I u4:A I", "*I u2:A I"),
        ":34: pin u2:A is on net n1 and on net n2");
  fails("coupling.spef", kSpefHeader + replace(kSpefNet, "2 n1:1 2\n", "2 n1:1 n2:1 2\n"), ":26: coupling capacitance");
  fails("name_map.spef", kSpefHeader + "*NAME_MAP\n*1 n1\n" + kSpefNet, ":20: *NAME_MAP is not supported");
  fails("triplet.spef", kSpefHeader + replace(kSpefNet, "2 n1:1 2\n", "2 n1:1 1:2:3\n"), ":26: triplet value");
  fails("negative.spef", kSpefHeader + replace(kSpefNet, "1 u1:Y n1:1 10", "1 u1:Y n1:1 -10"), ":28: negative value");
  fails("unit.spef", replace(kSpefHeader, "*C_UNIT 1 FF", "*C_UNIT 1 AF") + kSpefNet, ":12: unknown unit AF");
  fails("delimiter.spef", replace(kSpefHeader, "*DELIMITER :", "*DELIMITER |") + kSpefNet, ":9: *DELIMITER | is not supported");
  fails("port.spef", kSpefHeader + replace(kSpefNet, "*I u2:A I\n", "*P Q O\n"), ":23: *P Q is not in *PORTS");
  fails("unended.spef", kSpefHeader + replace(kSpefNet, "*END\n", ""), "net n1 has no *END");
  fails("headless.spef", kSpefNet, ":1: not a SPEF file");
  fails("no_units.spef", replace(replace(kSpefHeader, "*C_UNIT 1 FF\n", ""), "*R_UNIT 1 OHM\n", "") + kSpefNet,
        "*D_NET before *C_UNIT and *R_UNIT");
}

TEST_CASE("the writer refuses a port or node that the file could not carry") {
  auto nets = build_nets(read_routes(kCases + "routes.toml"), "tt_025C_1v80");
  auto no_y = kPorts;
  no_y.erase(no_y.begin() + 4);
  CHECK_THROWS_WITH(write_spef(nets, no_y, "tt"), ContainsSubstring("SPEF net y_drv: Y is not one of the ports"));
  auto y_in = kPorts;
  y_in[4].second = 'I';
  CHECK_THROWS_WITH(write_spef(nets, y_in, "tt"), ContainsSubstring("port Y is O on the net but I among the ports"));

  auto stray = nets;
  stray[0].capacitance["m:3"] = 0.001;
  CHECK_THROWS_WITH(write_spef(stray, kPorts, "tt"), ContainsSubstring("SPEF net an: node m:3 is neither"));
}

// structural Verilog

TEST_CASE("the block's structural Verilog is read") {
  auto module = read_structural_verilog(kBlock);
  CHECK(module.name == "sampledmacro");
  CHECK(module.ports == kPorts);
  CHECK(module.instances.size() == 6);
  CHECK(module.instances.at("u_aoi").first == "sm_a21oi_1");
  CHECK(module.instances.at("u_aoi").second ==
        std::map<std::string, std::string>{{"A1", "nd"}, {"A2", "B"}, {"B1", "an"}, {"Y", "ao"}});
  CHECK(module.assigns == std::vector<std::pair<std::string, std::string>>{{"Y", "y_drv"}});

  TemporaryFolder folder;
  auto ansi = read_structural_verilog(folder.write("ansi.v", "/* header */ module top (input a, input wire [1:0] b,\n"
                                                             "  output y);\n  cell u1 (.A(b[1]), .Y(y), .NC());\n"
                                                             "endmodule\n"));
  CHECK(ansi.ports == std::vector<std::pair<std::string, char>>{{"a", 'I'}, {"b", 'I'}, {"y", 'O'}});
  CHECK(ansi.instances.at("u1").second == std::map<std::string, std::string>{{"A", "b[1]"}, {"NC", ""}, {"Y", "y"}});

  auto fails = [&](const std::string &name, const std::string &text, const std::string &message) {
    INFO(name);
    CHECK_THROWS_WITH(read_structural_verilog(folder.write(name, text)),
                      ContainsSubstring(name + ":") && ContainsSubstring(message));
  };
  const std::string head = "module top (a, y);\n  input a;\n  output y;\n";
  fails("positional.v", head + "  cell u1 (a, y);\nendmodule\n", ":4: instance u1: positional connections");
  fails("expression.v", head + "  assign y = ~a;\nendmodule\n", ":4: expected a net name");
  fails("operator.v", head + "  assign y = a & a;\nendmodule\n", ":4: only an assign of one net to another");
  fails("parameter.v", head + "  cell #(2) u1 (.A(a));\nendmodule\n", ":4: parameter overrides");
  fails("undeclared.v", "module top (a, y);\n  input a;\nendmodule\n", "port y of top has no direction");
  fails("two_pins.v", head + "  cell u1 (.A(a), .A(y));\nendmodule\n", ":4: instance u1: pin A twice");
  fails("two_instances.v", head + "  cell u1 (.A(a));\n  cell u1 (.A(y));\nendmodule\n", ":5: instance u1 twice");
  fails("unended.v", head + "  cell u1 (.A(a));\n", "no endmodule");
  fails("always.v", head + "  always @(a) y = a;\nendmodule\n", ":4:");
  CHECK_THROWS_WITH(read_structural_verilog((folder.path / "absent.v").string()), ContainsSubstring("absent.v"));
}

TEST_CASE("SPEF pins are checked against the structural Verilog") {
  auto nets = build_nets(read_routes(kCases + "routes.toml"), "tt_025C_1v80");
  TemporaryFolder folder;
  auto spef = read_spef(folder.write("sampledmacro.spef", write_spef(nets, kPorts, "tt_025C_1v80")));
  auto module = read_structural_verilog(kBlock);
  CHECK_NOTHROW(check_pins(spef, module));

  // the other form: u_drv:X drives the port's net Y directly, and the routed net takes that name
  std::string direct = file_text(kBlock);
  direct = replace(replace(direct, ".X(y_drv)", ".X(Y)"), "  assign Y = y_drv;\n", "");
  auto direct_module = read_structural_verilog(folder.write("direct.v", direct));
  CHECK_THROWS_WITH(check_pins(spef, direct_module),
                    ContainsSubstring("direct.v: module sampledmacro: pin u_drv:X is on net Y in the Verilog"));
  auto renamed = nets;
  renamed[2].name = "Y";
  for (auto &[node, value] : std::map<std::string, double>(renamed[2].capacitance)) {
    if (node.rfind("y_drv:", 0) == 0) {
      renamed[2].capacitance.erase(node);
      renamed[2].capacitance["Y:" + node.substr(6)] = value;
    }
  }
  for (auto &[a, b, kohm] : renamed[2].resistors) {
    if (a.rfind("y_drv:", 0) == 0) a = "Y:" + a.substr(6);
    if (b.rfind("y_drv:", 0) == 0) b = "Y:" + b.substr(6);
  }
  auto renamed_spef = read_spef(folder.write("renamed.spef", write_spef(renamed, kPorts, "tt_025C_1v80")));
  CHECK_NOTHROW(check_pins(renamed_spef, direct_module));
  CHECK_NOTHROW(check_pins(renamed_spef, module));

  // an instance that the Verilog lacks, a pin that the instance lacks, a pin of another net
  auto missing_instance = spef;
  missing_instance[0].pins[1].first = "u_nor:A";
  CHECK_THROWS_WITH(check_pins(missing_instance, module),
                    ContainsSubstring("sampledmacro.v: module sampledmacro has no instance u_nor (pin u_nor:A of net an"));
  auto missing_pin = spef;
  missing_pin[0].pins[1].first = "u_nand:C";
  CHECK_THROWS_WITH(check_pins(missing_pin, module),
                    ContainsSubstring("instance u_nand (sm_nand2_1) has no pin C (pin u_nand:C of net an"));
  auto wrong_net = spef;
  wrong_net[0].pins[1].first = "u_nand:B";
  CHECK_THROWS_WITH(check_pins(wrong_net, module), ContainsSubstring("pin u_nand:B is on net B in the Verilog"));

  // a pin of the net that the *CONN leaves out, a port that the module lacks or holds the other way
  auto dropped = spef;
  dropped[0].pins.pop_back();
  CHECK_THROWS_WITH(check_pins(dropped, module),
                    ContainsSubstring("pin u_aoi:B1 is on net an in the Verilog but missing from its *CONN"));
  auto no_port = spef;
  no_port[2].pins.pop_back();
  CHECK_THROWS_WITH(check_pins(no_port, module), ContainsSubstring("port Y is on net y_drv in the Verilog but missing"));
  auto other_port = spef;
  other_port[2].pins[1].first = "Q";
  CHECK_THROWS_WITH(check_pins(other_port, module), ContainsSubstring("has no port Q (net y_drv"));
  auto input_port = spef;
  input_port[2].pins[1].second = 'I';
  CHECK_THROWS_WITH(check_pins(input_port, module), ContainsSubstring("port Y is O in the Verilog but I on net y_drv"));
  auto unjoined_port = spef;
  unjoined_port[2].pins[1].first = "Z";
  CHECK_THROWS_WITH(check_pins(unjoined_port, module), ContainsSubstring("port Z is not joined to net y_drv"));
}

TEST_CASE("the block's routes and netlist agree at every corner", "[parasitics][block]") {
  std::string root = SM_SOURCE_DIR;
  auto routes = sm::parasitics::read_routes(root + "/macro/routes.toml");
  auto design = sm::parasitics::read_structural_verilog(root + "/macro/sampledmacro.v");
  REQUIRE(routes.nets.size() == 3);
  for (const char *corner : {"tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"}) {
    auto nets = sm::parasitics::build_nets(routes, corner);
    auto path = std::filesystem::temp_directory_path() / (std::string("sm_block_") + corner + ".spef");
    {
      std::ofstream file(path);
      file << sm::parasitics::write_spef(nets, design.ports, corner, design.name);
    }
    auto back = sm::parasitics::read_spef(path.string());
    std::filesystem::remove(path);
    CHECK_NOTHROW(sm::parasitics::check_pins(back, design));
    CHECK(sm::parasitics::compare_totals(nets, back, 0.01).empty());
  }

  // the shielded net's ladder has at least 20 sections
  const sm::parasitics::RouteNet *shielded = nullptr;
  for (const auto &net : routes.nets)
    if (net.name == "y_drv") shielded = &net;
  REQUIRE(shielded != nullptr);
  int sections = 0;
  for (const auto &segment : shielded->segments) sections = std::max(sections, segment.sections);
  CHECK(sections >= 20);
}
