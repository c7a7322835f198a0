#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "deck/deck.hpp"

using Catch::Matchers::ContainsSubstring;
using namespace sm::deck;

namespace {

std::string combined() { return pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice"; }

}  // namespace

TEST_CASE("fill replaces every field and refuses strays") {
  CHECK(fill("a {x} b {y}", {{"x", "1"}, {"y", "2"}}) == "a 1 b 2");
  CHECK_THROWS_WITH(fill("a {x} {z}", {{"x", "1"}}), ContainsSubstring("{z}"));
  CHECK_THROWS_WITH(fill("a {x}", {{"x", "1"}, {"unused", "2"}}), ContainsSubstring("unused"));
  CHECK_THROWS(fill("a {x", {{"x", "1"}}));
}

TEST_CASE("model lines of a corner name every file of its section") {
  auto tt = model_lines(combined(), "tt");
  CHECK_THAT(tt, ContainsSubstring(".param corner_factor=1"));
  CHECK_THAT(tt, ContainsSubstring("continuous/parameters_fet_tt.spice"));
  CHECK_THAT(tt, ContainsSubstring("corners/tt/specialized_cells.spice"));
  CHECK(tt.find(".lib") == std::string::npos);

  auto ss = model_lines(combined(), "ss");
  CHECK_THAT(ss, ContainsSubstring("parameters_fet_ss.spice"));
  CHECK(ss.find("parameters_fet_tt.spice") == std::string::npos);

  CHECK_THROWS_WITH(model_lines(combined(), "xx"), ContainsSubstring("no section xx"));
  CHECK_THROWS_WITH(model_lines(combined() + ".missing", "tt"), ContainsSubstring("cannot read"));
}

TEST_CASE("a section without its end fails") {
  auto path = std::filesystem::temp_directory_path() / "sm_unended.lib.spice";
  std::ofstream(path) << ".lib tt\n.param a=1\n";
  CHECK_THROWS_WITH(model_lines(path.string(), "tt"), ContainsSubstring("no .endl"));
  std::filesystem::remove(path);
}

TEST_CASE("subckt ports come from its own line") {
  auto inverter = find_subckt(SM_SOURCE_DIR "/cells/sm_inv_2.spice", "sm_inv_2");
  CHECK(inverter.ports == std::vector<std::string>{"A", "Y", "VPWR", "VGND", "VPB", "VNB"});
  auto kit = find_subckt(pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                         "sky130_fd_sc_hd__nand2_1");
  CHECK(kit.ports == std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
  CHECK_THROWS_WITH(find_subckt(SM_SOURCE_DIR "/cells/sm_inv_2.spice", "sm_inv_4"), ContainsSubstring("no subckt"));
}

TEST_CASE("environment names expand or fail") {
  setenv("SM_TEST_ROOT", "/kit", 1);
  CHECK(expand_environment("$SM_TEST_ROOT/a") == "/kit/a");
  CHECK(expand_environment("${SM_TEST_ROOT}b") == "/kitb");
  unsetenv("SM_TEST_UNSET");
  CHECK_THROWS_WITH(expand_environment("$SM_TEST_UNSET/a"), ContainsSubstring("SM_TEST_UNSET"));
}

TEST_CASE("a file is written whole, with its folder, and PDK_ROOT must be set") {
  auto folder = std::filesystem::path(SM_BINARY_DIR) / "deck_test" / "write";
  std::filesystem::remove_all(folder);
  write_text((folder / "inner" / "file.txt").string(), "text\n");
  CHECK(read_text((folder / "inner" / "file.txt").string()) == "text\n");
  CHECK_FALSE(std::filesystem::exists(folder / "inner" / "file.txt.part"));

  const char *saved = std::getenv("PDK_ROOT");
  REQUIRE(saved != nullptr);
  std::string root = saved;
  unsetenv("PDK_ROOT");
  CHECK_THROWS_AS(pdk_root(), DeckError);
  setenv("PDK_ROOT", root.c_str(), 1);
  CHECK(pdk_root() == root);
}
