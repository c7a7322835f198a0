#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <tuple>

#include <nlohmann/json.hpp>
#include <unistd.h>

#include "pool/pool.hpp"
#include "release/provenance.hpp"

using namespace sm::release;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const std::string tt = "tt_025C_1v80";

struct TemporaryFolder {
  TemporaryFolder() {
    std::string pattern = (fs::temp_directory_path() / "sm-release-XXXXXX").string();
    REQUIRE(mkdtemp(pattern.data()) != nullptr);
    path = pattern;
  }
  ~TemporaryFolder() {
    std::error_code error;
    fs::remove_all(path, error);
  }
  fs::path path;
};

// sets a variable for one test and puts the old value back
struct ScopedVariable {
  ScopedVariable(const char *name, const std::string &value) : name(name) {
    const char *old = std::getenv(name);
    had = old != nullptr;
    if (old) previous = old;
    setenv(name, value.c_str(), 1);
  }
  ~ScopedVariable() {
    if (had) setenv(name.c_str(), previous.c_str(), 1);
    else unsetenv(name.c_str());
  }
  void set(const std::string &value) { setenv(name.c_str(), value.c_str(), 1); }
  std::string name, previous;
  bool had = false;
};

std::string read(const fs::path &path) {
  std::ifstream file(path, std::ios::binary);
  REQUIRE(file);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

void write(const fs::path &path, const std::string &text) {
  fs::create_directories(path.parent_path());
  std::ofstream file(path, std::ios::binary);
  REQUIRE(file);
  file << text;
}

void edit(const fs::path &path, const std::string &from, const std::string &to) {
  auto text = read(path);
  auto at = text.find(from);
  REQUIRE(at != std::string::npos);
  write(path, text.replace(at, from.size(), to));
}

using Key = std::tuple<std::string, std::string, std::string, std::string>;

std::vector<Key> keys(const std::vector<ProvenanceRow> &rows) {
  std::vector<Key> out;
  for (const auto &row : rows) out.emplace_back(row.cell, row.corner, row.input, row.sha256);
  return out;
}

const ProvenanceRow *find(const std::vector<ProvenanceRow> &rows, const std::string &cell, const std::string &corner,
                          const std::string &input) {
  for (const auto &row : rows)
    if (row.cell == cell && row.corner == corner && row.input == input) return &row;
  return nullptr;
}

std::string digest(const std::string &letter) { return std::string(64, letter.at(0)); }

// library groups are written as the merge writes them, with made-up values
const std::string inverter_group = "    cell (\"sm_inv_2\") {\n"
                                   "        area : 3.75;\n"
                                   "        pin (\"A\") {\n"
                                   "            direction : input;\n"
                                   "            capacitance : 0.0021;\n"
                                   "        }\n"
                                   "        pin (\"Y\") {\n"
                                   "            direction : output;\n"
                                   "            function : \"!A\";\n"
                                   "        }\n"
                                   "    }\n";

const std::string nand_group = "    cell (\"sm_nand2_1\") {\n"
                               "        area : 3.75;\n"
                               "        /* a brace in a comment } and in a string do not count */\n"
                               "        pin (\"Y\") {\n"
                               "            direction : output;\n"
                               "            function : \"!(A&B)\";\n"
                               "            note : \"}\";\n"
                               "        }\n"
                               "    }\n";

const std::string twin_group = "    cell (\"sky130_fd_sc_hd__inv_2\") {\n"
                               "        area : 3.75;\n"
                               "        pin (\"Y\") {\n"
                               "            direction : output;\n"
                               "            function : \"!A\";\n"
                               "        }\n"
                               "    }\n";

std::string library_text(const std::string &name, const std::string &groups) {
  return "/* made for the provenance tests */\n"
         "library (\"" + name + "\") {\n"
         "    delay_model : \"table_lookup\";\n"
         "    time_unit : \"1ns\";\n" +
         groups + "}\n";
}

const std::string library_toml = R"toml(# cells of the provenance tests
title = "provenance test cells"

[own]
library = "sm_cells"

[twins]
library = "sm_twins"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

[deck]
settle_ns = 0.2
edge_kohm = 0.5
edge_gain = 20.0

[sample]
tt_025C_1v80 = ["sm_inv_2"]

[[cell]]
name = "sm_inv_2"
netlist = "cells/sm_inv_2.spice"
twin = "sky130_fd_sc_hd__inv_2"
area = 3.75
settle_kohm = 6.0
pins = ["A", "Y"]
function = { Y = "!A" }

[[cell]]
name = "sm_nand2_1"
netlist = "cells/sm_nand2_1.spice"
twin = "sky130_fd_sc_hd__nand2_1"
area = 3.75
settle_kohm = 12.0
pins = ["A", "B", "Y"]
function = { Y = "!(A&B)" }
)toml";

nlohmann::json conventions_json(const fs::path &pdk) {
  return {{"conventions",
           {{"corner", tt},
            {"kit", "sky130hd"},
            {"time_unit", "1ns"},
            {"source", (pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").string()}}},
          {"twins", nlohmann::json::object()}};
}

// a project and a kit under one temporary folder; the nand2 twin is left out at tt
struct Tree {
  TemporaryFolder folder;
  fs::path project = folder.path / "project";
  fs::path pdk = folder.path / "pdk";
  fs::path combined = pdk / "sky130A/libs.tech/combined";
  ScopedVariable pdk_root{"PDK_ROOT", pdk.string()};
  ProvenanceSetup setup;

  Tree() {
    write(project / "cells/library.toml", library_toml);
    write(project / "cells/sm_inv_2.spice", ".subckt sm_inv_2 A Y VGND VNB VPB VPWR\n"
                                            "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                            "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                                            ".ends\n");
    write(project / "cells/sm_nand2_1.spice", ".subckt sm_nand2_1 A B Y VGND VNB VPB VPWR\n.ends\n");
    for (auto deck : {"arc", "pincap", "tristate", "outcap"})
      write(project / "decks" / (std::string(deck) + ".sp"), "* " + std::string(deck) + " deck\n{models}\n.end\n");
    write(project / "src/char/library.cpp", "int library() { return 1; }\n");
    write(project / "src/char/detail/walk.hpp", "#pragma once\n");
    write(project / "src/deck/deck.cpp", "int deck() { return 2; }\n");
    write(project / "src/tools/smchar.cpp", "int main() { return 0; }\n");
    write(project / "src/tools/smviews.cpp", "int main() { return 1; }\n");
    write(project / "build/conventions" / (tt + ".json"), conventions_json(pdk).dump(1));
    write(project / "lib/sm_cells__tt_025C_1v80.lib", library_text("sm_cells__" + tt, inverter_group + nand_group));
    write(project / "lib/sm_twins__tt_025C_1v80.lib", library_text("sm_twins__" + tt, twin_group));
    write(project / "report/convergence.csv",
          "cell,corner,output,related_pin,state,slew,load,figure,value,reference,written\n"
          "sm_inv_2,tt_025C_1v80,Y,A,no side inputs,0.01,0.0005,cell_rise,0.0123,0.0124,1\n"
          "sm_inv_2,ss_100C_1v60,Y,A,no side inputs,0.01,0.0005,cell_rise,0.0234,0.0235,1\n"
          "sm_nand2_1,tt_025C_1v80,Y,A,B=1,0.01,0.0005,cell_rise,0.0178,0.0177,1\n"
          "sky130_fd_sc_hd__inv_2,tt_025C_1v80,Y,A,no side inputs,0.01,0.0005,cell_fall,0.0101,0.0102,1\n"
          "sky130_fd_sc_hd__nand2_1,tt_025C_1v80,Y,B,A=1,0.01,0.0005,cell_fall,0.0301,0.0402,0\n");
    write(project / "report/kit_median.csv", "row,cell,corner,output,related_pin,median\n"
                                             "kit_median,sky130_fd_sc_hd__inv_2,tt_025C_1v80,Y,A,0.125\n");
    write(project / "report/refinement.csv",
          "record,cell,corner,output,related_pin,name,value,unit,note\n"
          "refinement,sm_inv_2,tt_025C_1v80,Y,A,residual_cell_fall,0.0008,ns,at slew 0.1 load 0.002\n");

    write(combined / "sky130.lib.spice", "* models of the provenance tests\n"
                                         ".lib tt\n"
                                         ".param mc_mm_switch=0\n"
                                         ".include continuous/parameters_tt.spice\n"
                                         ".endl tt\n"
                                         "\n"
                                         ".lib ss\n"
                                         ".param mc_mm_switch=0\n"
                                         ".include continuous/parameters_ss.spice\n"
                                         ".endl ss\n");
    write(combined / "continuous/parameters_tt.spice", ".param vth_shift = 0.0\n.include ../corners/tt.spice\n");
    write(combined / "continuous/parameters_ss.spice", ".param vth_shift = 0.02\n");
    write(combined / "corners/tt.spice", ".param toxe_mult = 1.0\n");
    write(pdk / "sky130A/libs.tech/ngspice/spinit", "set ngbehavior=hsa\n");
    write(pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
          ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n"
          ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n");

    setup.project_root = project.string();
    setup.pdk_root = pdk.string();
    setup.library_path = "cells/library.toml";
    setup.corners = {tt};
    setup.conventions_dir = "build/conventions";
    setup.deck_templates = {"decks/arc.sp", "decks/pincap.sp", "decks/tristate.sp", "decks/outcap.sp"};
    setup.sources = {"src/char", "src/deck", "src/tools/smchar.cpp"};
    setup.ngspice_version = "******\n** ngspice-42 : Circuit level simulation program\n******\n";
    setup.kit_init = (pdk / "sky130A/libs.tech/ngspice/spinit").string();
    setup.combined_models = (combined / "sky130.lib.spice").string();
    setup.lib_dir = "lib";
    setup.convergence_report = "report/convergence.csv";
    setup.kit_median_report = "report/kit_median.csv";
    setup.refinement_report = "report/refinement.csv";
  }

  std::vector<std::string> failures(const std::vector<ProvenanceRow> &committed) const {
    return provenance_failures(committed, compute_provenance(setup));
  }
};

using Messages = std::vector<std::string>;

}  // namespace

TEST_CASE("the release's provenance names every input portably") {
  Tree tree;
  auto rows = compute_provenance(tree.setup);
  auto combined = "$PDK_ROOT/sky130A/libs.tech/combined/";
  auto kit_netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

  // shared inputs
  for (const auto &input : {"decks/arc.sp", "decks/pincap.sp", "decks/tristate.sp", "decks/outcap.sp", "ngspice -v",
                            "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit", "src/char/detail/walk.hpp",
                            "src/char/library.cpp", "src/deck/deck.cpp", "src/tools/smchar.cpp"})
    CHECK(find(rows, "*", "*", input));
  CHECK_FALSE(find(rows, "*", "*", "src/tools/smviews.cpp"));
  for (const auto &input : {std::string(combined) + "sky130.lib.spice [tt]",
                            std::string(combined) + "continuous/parameters_tt.spice",
                            std::string(combined) + "corners/tt.spice", "conventions " + tt})
    CHECK(find(rows, "*", tt, input));
  CHECK_FALSE(find(rows, "*", tt, std::string(combined) + "continuous/parameters_ss.spice"));

  // cells
  CHECK(find(rows, "sm_inv_2", "*", "cells/sm_inv_2.spice"));
  CHECK(find(rows, "sm_inv_2", "*", "cells/library.toml [sm_inv_2]"));
  CHECK(find(rows, "sky130_fd_sc_hd__inv_2", "*", kit_netlist));
  CHECK(find(rows, "sky130_fd_sc_hd__nand2_1", "*", "cells/library.toml [sky130_fd_sc_hd__nand2_1]"));
  for (const auto &cell : {"sm_inv_2", "sm_nand2_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"})
    CHECK(find(rows, cell, tt, "convergence rows"));

  // outputs; the nand2 twin is left out at tt and only the inv_2 twin has kit_median rows
  CHECK(find(rows, "sm_nand2_1", tt, "liberty group"));
  CHECK(find(rows, "sky130_fd_sc_hd__inv_2", tt, "liberty group"));
  CHECK_FALSE(find(rows, "sky130_fd_sc_hd__nand2_1", tt, "liberty group"));
  CHECK(find(rows, "sky130_fd_sc_hd__inv_2", tt, "kit_median rows"));
  CHECK_FALSE(find(rows, "sm_inv_2", tt, "kit_median rows"));
  for (const auto &cell : {"sm_inv_2", "sm_nand2_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"})
    CHECK(find(rows, cell, tt, "refinement rows"));
  CHECK(find(rows, "*", tt, "liberty header sm_cells"));
  CHECK(find(rows, "*", tt, "liberty header sm_twins"));
  CHECK(rows.size() == 36);

  SECTION("digests are of the bytes, the group text and the rows") {
    using sm::pool::sha256_hex;
    CHECK(sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    CHECK(find(rows, "sm_inv_2", "*", "cells/sm_inv_2.spice")->sha256 ==
          sha256_hex(read(tree.project / "cells/sm_inv_2.spice")));
    CHECK(find(rows, "sm_inv_2", tt, "liberty group")->sha256 == sha256_hex(inverter_group));
    CHECK(find(rows, "sm_nand2_1", tt, "liberty group")->sha256 == sha256_hex(nand_group));
    CHECK(find(rows, "*", "*", "ngspice -v")->sha256 == sha256_hex(tree.setup.ngspice_version));
    CHECK(find(rows, "sm_inv_2", tt, "convergence rows")->sha256 ==
          sha256_hex("sm_inv_2,tt_025C_1v80,Y,A,no side inputs,0.01,0.0005,cell_rise,0.0123,0.0124,1"));
    CHECK(find(rows, "sky130_fd_sc_hd__inv_2", tt, "kit_median rows")->sha256 ==
          sha256_hex("kit_median,sky130_fd_sc_hd__inv_2,tt_025C_1v80,Y,A,0.125"));
  }
  SECTION("no name holds a path of this machine") {
    for (const auto &row : rows) {
      CHECK(row.input.find(tree.folder.path.string()) == std::string::npos);
      CHECK(row.input.rfind("/", 0) == std::string::npos);
    }
  }
  SECTION("rows are sorted by cell, corner and input with every cell and corner first") {
    std::vector<std::string> cells;
    for (const auto &row : rows)
      if (cells.empty() || cells.back() != row.cell) cells.push_back(row.cell);
    CHECK(cells == Messages{"*", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1", "sm_inv_2", "sm_nand2_1"});
    CHECK(rows.front().corner == "*");
    CHECK(rows.front().input == "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit");
    CHECK(find(rows, "sm_inv_2", "*", "cells/sm_inv_2.spice") < find(rows, "sm_inv_2", tt, "convergence rows"));
  }
}

TEST_CASE("each input changed alone names itself and nothing else") {
  Tree tree;
  auto before = compute_provenance(tree.setup);
  REQUIRE(tree.failures(before).empty());

  SECTION("a netlist line") {
    edit(tree.project / "cells/sm_inv_2.spice", "w=0.65", "w=0.74");
    CHECK(tree.failures(before) == Messages{"sm_inv_2 at every corner: cells/sm_inv_2.spice differs from the release"});
  }
  SECTION("the kit netlist of the twins") {
    edit(tree.pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", "A B VGND", "B A VGND");
    auto name = " at every corner: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice differs "
                "from the release";
    CHECK(tree.failures(before) ==
          Messages{"sky130_fd_sc_hd__inv_2" + std::string(name), "sky130_fd_sc_hd__nand2_1" + std::string(name)});
  }
  SECTION("a deck template") {
    edit(tree.project / "decks/pincap.sp", "{models}", "{models}\n.option reltol=1e-4");
    CHECK(tree.failures(before) == Messages{"every cell at every corner: decks/pincap.sp differs from the release"});
  }
  SECTION("a model parameter in the nested included file") {
    // the walker keeps a file's digest while its size and write time hold, so the edit changes the size
    edit(tree.combined / "corners/tt.spice", "1.0", "1.05");
    CHECK(tree.failures(before) ==
          Messages{"every cell at tt_025C_1v80: $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice differs from "
                   "the release"});
  }
  SECTION("a model file of another section") {
    edit(tree.combined / "continuous/parameters_ss.spice", "0.02", "0.025");
    CHECK(tree.failures(before).empty());
  }
  SECTION("the combined model file") {
    edit(tree.combined / "sky130.lib.spice", ".endl ss", ".endl ss\n* seen");
    CHECK(tree.failures(before) ==
          Messages{"every cell at tt_025C_1v80: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice [tt] differs "
                   "from the release"});
  }
  SECTION("the kit init file") {
    edit(tree.pdk / "sky130A/libs.tech/ngspice/spinit", "hsa", "hs");
    CHECK(tree.failures(before) ==
          Messages{"every cell at every corner: $PDK_ROOT/sky130A/libs.tech/ngspice/spinit differs from the release"});
  }
  SECTION("the ngspice version line") {
    tree.setup.ngspice_version = "******\n** ngspice-43 : Circuit level simulation program\n******\n";
    CHECK(tree.failures(before) == Messages{"every cell at every corner: ngspice -v differs from the release"});
  }
  SECTION("the cell's library-description entry, which its twin reads too") {
    edit(tree.project / "cells/library.toml", "settle_kohm = 6.0", "settle_kohm = 6.5");
    CHECK(tree.failures(before) ==
          Messages{"sky130_fd_sc_hd__inv_2 at every corner: cells/library.toml [sky130_fd_sc_hd__inv_2] differs from "
                   "the release",
                   "sm_inv_2 at every corner: cells/library.toml [sm_inv_2] differs from the release"});
  }
  SECTION("the deck table and a top-level key reach every cell") {
    Messages every;
    for (const auto &cell : {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1", "sm_inv_2", "sm_nand2_1"})
      every.push_back(std::string(cell) + " at every corner: cells/library.toml [" + cell + "] differs from the release");
    SECTION("deck") { edit(tree.project / "cells/library.toml", "edge_gain = 20.0", "edge_gain = 21.0"); }
    SECTION("top level") { edit(tree.project / "cells/library.toml", "provenance test cells", "other test cells"); }
    CHECK(tree.failures(before) == every);
  }
  SECTION("comments, spacing and key order of the library description do not count") {
    edit(tree.project / "cells/library.toml", "# cells of the provenance tests", "# cells of the tests\n\n# more words");
    edit(tree.project / "cells/library.toml", "area = 3.75\nsettle_kohm = 6.0",
         "settle_kohm   =   6.0    # bound\narea = 3.75");
    CHECK(tree.failures(before).empty());
  }
  SECTION("the sample table does not count") {
    edit(tree.project / "cells/library.toml", "[\"sm_inv_2\"]\n\n", "[\"sm_inv_2\", \"sm_nand2_1\"]\n\n");
    CHECK(tree.failures(before).empty());
  }
  SECTION("a characteriser source") {
    edit(tree.project / "src/char/detail/walk.hpp", "#pragma once", "#pragma once\n#include <map>");
    CHECK(tree.failures(before) ==
          Messages{"every cell at every corner: src/char/detail/walk.hpp differs from the release"});
  }
  SECTION("a file outside the listed sources does not count") {
    edit(tree.project / "src/tools/smviews.cpp", "return 1", "return 2");
    CHECK(tree.failures(before).empty());
  }
  SECTION("the conventions") {
    auto json = conventions_json(tree.pdk);
    json["conventions"]["time_unit"] = "1ps";
    write(tree.project / "build/conventions" / (tt + ".json"), json.dump(1));
    CHECK(tree.failures(before) == Messages{"every cell at tt_025C_1v80: conventions tt_025C_1v80 differs from the release"});
  }
  SECTION("the spacing of the conventions does not count") {
    write(tree.project / "build/conventions" / (tt + ".json"), conventions_json(tree.pdk).dump(4));
    CHECK(tree.failures(before).empty());
  }
  SECTION("a cell's group in the library") {
    edit(tree.project / "lib/sm_cells__tt_025C_1v80.lib", "capacitance : 0.0021", "capacitance : 0.0022");
    CHECK(tree.failures(before) == Messages{"sm_inv_2 at tt_025C_1v80: liberty group differs from the release"});
  }
  SECTION("the library's header") {
    edit(tree.project / "lib/sm_cells__tt_025C_1v80.lib", "time_unit : \"1ns\"", "time_unit : \"1ps\"");
    CHECK(tree.failures(before) == Messages{"every cell at tt_025C_1v80: liberty header sm_cells differs from the release"});
  }
  SECTION("a cell's group removed from the library") {
    write(tree.project / "lib/sm_cells__tt_025C_1v80.lib", library_text("sm_cells__" + tt, inverter_group));
    CHECK(tree.failures(before) ==
          Messages{"sm_nand2_1 at tt_025C_1v80: liberty group is in the release's provenance but no longer an input"});
  }
  SECTION("a convergence row") {
    edit(tree.project / "report/convergence.csv", "0.0178,0.0177", "0.0178,0.0176");
    CHECK(tree.failures(before) == Messages{"sm_nand2_1 at tt_025C_1v80: convergence rows differs from the release"});
  }
  SECTION("a convergence row of another corner") {
    edit(tree.project / "report/convergence.csv", "0.0234", "0.0233");
    CHECK(tree.failures(before).empty());
  }
  SECTION("a kit_median row") {
    edit(tree.project / "report/kit_median.csv", "0.125", "0.126");
    CHECK(tree.failures(before) ==
          Messages{"sky130_fd_sc_hd__inv_2 at tt_025C_1v80: kit_median rows differs from the release"});
  }
  SECTION("a refinement row") {
    edit(tree.project / "report/refinement.csv", "0.0008", "0.0009");
    CHECK(tree.failures(before) == Messages{"sm_inv_2 at tt_025C_1v80: refinement rows differs from the release"});
  }
  SECTION("a kit_median row of a cell that had none") {
    edit(tree.project / "report/kit_median.csv", "0.125\n",
         "0.125\nkit_median,sky130_fd_sc_hd__nand2_1,tt_025C_1v80,Y,A,0.2\n");
    CHECK(tree.failures(before) ==
          Messages{"sky130_fd_sc_hd__nand2_1 at tt_025C_1v80: kit_median rows is not in the release's provenance"});
  }
}

TEST_CASE("the same tree at other paths gives the same rows") {
  Tree tree;
  auto before = compute_provenance(tree.setup);

  TemporaryFolder other;
  auto project = other.path / "checkout" / "sampledmacro";
  auto pdk = other.path / "kits" / "open_pdks" / "share";
  fs::create_directories(project.parent_path());
  fs::create_directories(pdk.parent_path());
  fs::copy(tree.project, project, fs::copy_options::recursive);
  fs::copy(tree.pdk, pdk, fs::copy_options::recursive);
  write(project / "build/conventions" / (tt + ".json"), conventions_json(pdk).dump(1));
  tree.pdk_root.set(pdk.string());

  auto setup = tree.setup;
  setup.project_root = project.string();
  setup.pdk_root = pdk.string();
  setup.kit_init = (pdk / "sky130A/libs.tech/ngspice/spinit").string();
  setup.combined_models = (pdk / "sky130A/libs.tech/combined/sky130.lib.spice").string();
  CHECK(keys(compute_provenance(setup)) == keys(before));

  SECTION("the kit Liberty that the conventions name counts by its place under $PDK_ROOT") {
    auto json = conventions_json(pdk);
    json["conventions"]["source"] = (pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib/other.lib").string();
    write(project / "build/conventions" / (tt + ".json"), json.dump(1));
    CHECK(provenance_failures(before, compute_provenance(setup)) ==
          Messages{"every cell at tt_025C_1v80: conventions tt_025C_1v80 differs from the release"});
  }
}

TEST_CASE("added and removed sources") {
  Tree tree;
  auto before = compute_provenance(tree.setup);

  SECTION("an added source file is not in the release's provenance") {
    write(tree.project / "src/deck/fill.cpp", "int fill() { return 3; }\n");
    CHECK(tree.failures(before) ==
          Messages{"every cell at every corner: src/deck/fill.cpp is not in the release's provenance"});
  }
  SECTION("a removed source file is no longer an input") {
    fs::remove(tree.project / "src/char/library.cpp");
    CHECK(tree.failures(before) ==
          Messages{"every cell at every corner: src/char/library.cpp is in the release's provenance but no longer an "
                   "input"});
  }
}

TEST_CASE("missing and unnameable inputs throw naming them") {
  Tree tree;

  SECTION("a path outside both roots") {
    write(tree.folder.path / "outside.sp", "* outside\n.end\n");
    tree.setup.deck_templates.push_back("../outside.sp");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("outside.sp cannot be named portably"));
  }
  SECTION("a netlist outside both roots") {
    auto outside = tree.folder.path / "elsewhere" / "sm_inv_2.spice";
    fs::create_directories(outside.parent_path());
    fs::copy_file(tree.project / "cells/sm_inv_2.spice", outside);
    edit(tree.project / "cells/library.toml", "\"cells/sm_inv_2.spice\"", "\"" + outside.string() + "\"");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring(outside.string() + " cannot be named portably"));
  }
  SECTION("a kit Liberty in the conventions outside $PDK_ROOT") {
    auto json = conventions_json(tree.pdk);
    json["conventions"]["source"] = (tree.project / "kit.lib").string();
    write(tree.project / "build/conventions" / (tt + ".json"), json.dump(1));
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("kit.lib cannot be named portably"));
  }
  SECTION("a missing included model file") {
    fs::remove(tree.combined / "corners/tt.spice");
    CHECK_THROWS_WITH(compute_provenance(tree.setup),
                      ContainsSubstring("included file missing: " + (tree.combined / "corners/tt.spice").string()));
  }
  SECTION("a missing combined model file") {
    fs::remove(tree.combined / "sky130.lib.spice");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("sky130.lib.spice"));
  }
  SECTION("a missing library description") {
    fs::remove(tree.project / "cells/library.toml");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("cells/library.toml"));
  }
  SECTION("a missing netlist") {
    fs::remove(tree.project / "cells/sm_nand2_1.spice");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("cells/sm_nand2_1.spice"));
  }
  SECTION("a missing deck template") {
    fs::remove(tree.project / "decks/outcap.sp");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("decks/outcap.sp"));
  }
  SECTION("a missing source folder") {
    tree.setup.sources.push_back("src/measure");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("characteriser source missing"));
  }
  SECTION("a missing conventions file") {
    tree.setup.corners.push_back("ss_100C_1v60");
    CHECK_THROWS_WITH(compute_provenance(tree.setup),
                      ContainsSubstring("conventions file missing") && ContainsSubstring("ss_100C_1v60.json"));
  }
  SECTION("conventions without a source") {
    auto json = conventions_json(tree.pdk);
    json["conventions"].erase("source");
    write(tree.project / "build/conventions" / (tt + ".json"), json.dump(1));
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring(tt + ".json: conventions.source"));
  }
  SECTION("garbled conventions") {
    write(tree.project / "build/conventions" / (tt + ".json"), "{\"conventions\": ");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring(tt + ".json"));
  }
  SECTION("a missing library file") {
    fs::remove(tree.project / "lib/sm_twins__tt_025C_1v80.lib");
    CHECK_THROWS_WITH(compute_provenance(tree.setup),
                      ContainsSubstring("Liberty library missing") && ContainsSubstring("sm_twins__tt_025C_1v80.lib"));
  }
  SECTION("a missing report") {
    fs::remove(tree.project / "report/refinement.csv");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("report/refinement.csv"));
    fs::remove(tree.project / "report/kit_median.csv");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("report/kit_median.csv"));
    fs::remove(tree.project / "report/convergence.csv");
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("report/convergence.csv"));
  }
  SECTION("an empty ngspice version") {
    tree.setup.ngspice_version.clear();
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("ngspice -v"));
  }
}

TEST_CASE("a garbled library throws naming it") {
  Tree tree;
  auto path = tree.project / "lib/sm_cells__tt_025C_1v80.lib";

  SECTION("an unclosed group") {
    write(path, library_text("sm_cells__" + tt, inverter_group + nand_group).substr(0, 300));
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring(path.string() + ":"));
  }
  SECTION("a cell group that does not end its line") {
    auto groups = inverter_group.substr(0, inverter_group.size() - 1) + " cell (\"sm_nand2_1\") {\n" +
                  nand_group.substr(nand_group.find('\n') + 1);
    write(path, library_text("sm_cells__" + tt, groups));
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring(path.string() + ":15:"));
  }
  SECTION("a cell group that does not begin its line") {
    auto groups = inverter_group + "    area_of_none : 1; cell (\"sm_nand2_1\") {\n" +
                  nand_group.substr(nand_group.find('\n') + 1);
    write(path, library_text("sm_cells__" + tt, groups));
    CHECK_THROWS_WITH(compute_provenance(tree.setup),
                      ContainsSubstring(path.string() + ":16: cell sm_nand2_1 shares its first line"));
  }
  SECTION("a top-level group that is not a library") {
    auto text = library_text("sm_cells__" + tt, inverter_group);
    write(path, text.replace(text.find("library ("), 7, "catalog"));
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring(path.string() + ":2: top-level group is catalog"));
  }
  SECTION("a cell that the library description does not list") {
    auto stranger = inverter_group;
    stranger.replace(stranger.find("sm_inv_2"), 8, "sm_inv_4");
    write(path, library_text("sm_cells__" + tt, inverter_group + stranger));
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("holds cell sm_inv_4, which the library"));
  }
  SECTION("a twin in the library of own cells") {
    write(path, library_text("sm_cells__" + tt, inverter_group + twin_group));
    CHECK_THROWS_WITH(compute_provenance(tree.setup), ContainsSubstring("holds cell sky130_fd_sc_hd__inv_2"));
  }
  SECTION("a cell written twice") {
    write(path, library_text("sm_cells__" + tt, inverter_group + nand_group + inverter_group));
    CHECK_THROWS_WITH(compute_provenance(tree.setup),
                      ContainsSubstring(path.string() + ":25: cell sm_inv_2 is given twice, first at line 5"));
  }
}

TEST_CASE("included files are listed in the order ngspice reads them") {
  Tree tree;
  auto text = ".lib \"" + (tree.combined / "sky130.lib.spice").string() + "\" TT\n" +
              ".include " + (tree.combined / "corners/tt.spice").string() + "\n";
  auto files = sm::pool::included_files(text, tree.project.string());
  REQUIRE(files.size() == 3);
  CHECK(files[0].path == (tree.combined / "sky130.lib.spice").string());
  CHECK(files[0].section == "tt");
  CHECK(files[1].path == (tree.combined / "continuous/parameters_tt.spice").string());
  CHECK(files[1].section.empty());
  CHECK(files[2].path == (tree.combined / "corners/tt.spice").string());
  for (const auto &file : files) CHECK(file.sha256 == sm::pool::sha256_hex(read(file.path)));

  SECTION("a relative name resolves from the folder given") {
    auto relative = sm::pool::included_files(".inc corners/tt.spice\n", tree.combined.string());
    REQUIRE(relative.size() == 1);
    CHECK(relative[0].path == (tree.combined / "corners/tt.spice").string());
  }
  SECTION("a missing file is named with the file that includes it") {
    fs::remove(tree.combined / "corners/tt.spice");
    CHECK_THROWS_WITH(sm::pool::included_files(text, tree.project.string()),
                      ContainsSubstring((tree.combined / "corners/tt.spice").string()) &&
                          ContainsSubstring("parameters_tt.spice"));
  }
}

TEST_CASE("the provenance file round-trips and rejects garbled rows") {
  Tree tree;
  auto rows = compute_provenance(tree.setup);
  auto path = tree.folder.path / "provenance.csv";
  auto text = provenance_csv(rows);
  CHECK(text.rfind("cell,corner,input,sha256\n*,*,$PDK_ROOT/sky130A/libs.tech/ngspice/spinit,", 0) == 0);
  write(path, text);
  CHECK(keys(read_provenance(path.string())) == keys(rows));
  CHECK(provenance_failures(read_provenance(path.string()), rows).empty());

  auto row = "sm_inv_2,*,cells/sm_inv_2.spice,";
  auto header = std::string("cell,corner,input,sha256\n");
  auto where = [&](int line) { return ContainsSubstring(path.string() + ":" + std::to_string(line) + ":"); };

  SECTION("a missing file") {
    CHECK_THROWS_WITH(read_provenance((tree.folder.path / "none.csv").string()), ContainsSubstring("none.csv"));
  }
  SECTION("another header") {
    write(path, "cell,corner,input,digest\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(1));
  }
  SECTION("an empty file") {
    write(path, "");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(1));
  }
  SECTION("a header alone holds no row") {
    write(path, header);
    CHECK(read_provenance(path.string()).empty());
  }
  SECTION("a short row") {
    write(path, header + "sm_inv_2,*," + digest("a") + "\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(2) && ContainsSubstring("3 fields"));
  }
  SECTION("a long row") {
    write(path, header + "sm_inv_2,*,cells/a,b.spice," + digest("a") + "\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(2) && ContainsSubstring("5 fields"));
  }
  SECTION("an empty field") {
    write(path, header + "sm_inv_2,,cells/sm_inv_2.spice," + digest("a") + "\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(2) && ContainsSubstring("empty field"));
  }
  SECTION("a digest one digit short, one digit long, in capitals or not hex") {
    write(path, header + row + std::string(63, 'a') + "\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(2));
    write(path, header + row + std::string(65, 'a') + "\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(2));
    write(path, header + row + digest("A") + "\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(2));
    write(path, header + row + digest("g") + "\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(2));
    write(path, header + row + digest("f") + "\n");
    CHECK(read_provenance(path.string()).size() == 1);
  }
  SECTION("a repeated row") {
    write(path, header + row + digest("a") + "\n*,*,ngspice -v," + digest("b") + "\n" + row + digest("c") + "\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(4) && ContainsSubstring("repeats line 2"));
  }
  SECTION("a row with a carriage return") {
    write(path, header + row + digest("a") + "\r\n");
    CHECK_THROWS_WITH(read_provenance(path.string()), where(2));
  }
}

TEST_CASE("the provenance file is sorted with every cell and corner first and refuses fields it cannot hold") {
  std::vector<ProvenanceRow> rows{{"(x)", "*", "b", digest("1")},
                                  {"*", tt, "a", digest("2")},
                                  {"*", "*", "z", digest("3")},
                                  {"(x)", "(y)", "a", digest("4")}};
  auto expected = "cell,corner,input,sha256\n"
                  "*,*,z," + digest("3") + "\n"
                  "*," + tt + ",a," + digest("2") + "\n"
                  "(x),*,b," + digest("1") + "\n"
                  "(x),(y),a," + digest("4") + "\n";
  CHECK(provenance_csv(rows) == expected);
  std::reverse(rows.begin(), rows.end());
  CHECK(provenance_csv(rows) == expected);

  CHECK_THROWS_WITH(provenance_csv({{"sm_inv_2", "*", "cells/a,b.spice", digest("a")}}),
                    ContainsSubstring("cells/a,b.spice") && ContainsSubstring("comma"));
  CHECK_THROWS_WITH(provenance_csv({{"sm_inv_2", "*", "cells/a\nb.spice", digest("a")}}), ContainsSubstring("line break"));
  CHECK_THROWS_WITH(provenance_csv({{"sm_inv_2", "*", "", digest("a")}}), ContainsSubstring("empty field"));
  CHECK_THROWS_WITH(provenance_csv({{"sm_inv_2", "*", "a", std::string(63, 'a')}}), ContainsSubstring("64 lowercase"));
  CHECK_THROWS_WITH(provenance_csv({{"sm_inv_2", "*", "a", digest("a")}, {"sm_inv_2", "*", "a", digest("b")}}),
                    ContainsSubstring("given twice"));
}

TEST_CASE("failures name each differing, added and dropped row in both orders") {
  std::vector<ProvenanceRow> committed{{"*", "*", "ngspice -v", digest("a")},
                                       {"sm_inv_2", tt, "liberty group", digest("b")},
                                       {"*", tt, "conventions " + tt, digest("c")}};
  auto now = committed;
  CHECK(provenance_failures(committed, now).empty());

  now[1].sha256 = digest("d");
  now[2] = {"sm_inv_2", "*", "cells/sm_inv_2.spice", digest("c")};
  Messages expected{"every cell at tt_025C_1v80: conventions tt_025C_1v80 is in the release's provenance but no "
                    "longer an input",
                    "sm_inv_2 at every corner: cells/sm_inv_2.spice is not in the release's provenance",
                    "sm_inv_2 at tt_025C_1v80: liberty group differs from the release"};
  CHECK(provenance_failures(committed, now) == expected);
  std::reverse(now.begin(), now.end());
  std::reverse(committed.begin(), committed.end());
  CHECK(provenance_failures(committed, now) == expected);

  SECTION("the other way round") {
    CHECK(provenance_failures(now, committed) ==
          Messages{"every cell at tt_025C_1v80: conventions tt_025C_1v80 is not in the release's provenance",
                   "sm_inv_2 at every corner: cells/sm_inv_2.spice is in the release's provenance but no longer an "
                   "input",
                   "sm_inv_2 at tt_025C_1v80: liberty group differs from the release"});
  }
  SECTION("a repeated row throws") {
    committed.push_back(committed.front());
    CHECK_THROWS_WITH(provenance_failures(committed, now), ContainsSubstring("twice"));
  }
}
