#include <algorithm>
#include <filesystem>
#include <fstream>
#include <set>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "char/pull.hpp"

using sm::character::choose_pull;
using sm::character::disable_errors;
using sm::character::median;
using sm::character::PullCandidate;

namespace {

// made-up disable tables: 2 by 2, corners all different
std::string cell_text(const std::string &name, const std::string &rise, const std::string &fall) {
  return "cell (\"" + name + "\") { pin (\"Z\") { three_state : \"!EN\"; timing () { related_pin : \"EN\"; "
         "timing_type : \"three_state_disable\"; "
         "cell_rise (\"t\") { index_1(\"0.01, 0.1\"); index_2(\"0.001, 0.01\"); values(" + rise + "); } "
         "cell_fall (\"t\") { index_1(\"0.01, 0.1\"); index_2(\"0.001, 0.01\"); values(" + fall + "); } } } }";
}

sm::liberty::Group cell(const std::string &name, const std::string &rise, const std::string &fall) {
  return sm::liberty::parse_text(cell_text(name, rise, fall), name);
}

}  // namespace

TEST_CASE("disable errors compare every entry with the kit's bilinear value") {
  auto kit = cell("kit", "\"0.010, 0.020\", \"0.040, 0.080\"", "\"0.011, 0.021\", \"0.041, 0.081\"");
  auto own = cell("own", "\"0.011, 0.020\", \"0.040, 0.060\"", "\"0.011, 0.021\", \"0.041, 0.081\"");
  auto errors = disable_errors(own, kit);
  REQUIRE(errors.size() == 8);
  CHECK(errors[0] == 0.0);  // cell_fall comes first and equals the kit's
  CHECK(errors[4] == Catch::Approx(0.1));
  std::sort(errors.begin(), errors.end());
  CHECK(errors.back() == Catch::Approx(0.25));
  CHECK(median(errors) == Catch::Approx(0.0));
}

TEST_CASE("disable errors fail on a missing or garbled table") {
  auto kit = cell("kit", "\"0.010, 0.020\", \"0.040, 0.080\"", "\"0.011, 0.021\", \"0.041, 0.081\"");
  auto without = sm::liberty::parse_text("cell (\"own\") { pin (\"Z\") { timing () { related_pin : \"EN\"; } } }", "own");
  CHECK_THROWS_WITH(disable_errors(without, kit), Catch::Matchers::Equals("own has no three_state_disable table"));
  CHECK_THROWS(disable_errors(cell("own", "\"0.010, x\", \"0.040, 0.080\"", "\"0.011, 0.021\", \"0.041, 0.081\""), kit));
  auto kit_without = sm::liberty::parse_text("cell (\"kit\") { pin (\"Z\") { } }", "kit");
  CHECK_THROWS(disable_errors(cell("own", "\"0.010, 0.020\", \"0.040, 0.080\"", "\"0.011, 0.021\", \"0.041, 0.081\""),
                              kit_without));
}

TEST_CASE("the median of an odd and an even count") {
  CHECK(median({0.3, 0.1, 0.2}) == Catch::Approx(0.2));
  CHECK(median({0.4, 0.1, 0.3, 0.2}) == Catch::Approx(0.25));
  CHECK_THROWS(median({}));
}

TEST_CASE("a pull candidate just past the bound at one corner is refused") {
  std::vector<std::string> corners = {"tt", "ss"};
  PullCandidate near{3, {{"tt", 0.10}, {"ss", 0.2501}}};
  PullCandidate far{10, {{"tt", 0.24}, {"ss", 0.249}}};
  CHECK(choose_pull({near, far}, corners, 0.25).kohm == 10);
  CHECK_THROWS_WITH(choose_pull({near}, corners, 0.25),
                    Catch::Matchers::Equals("every pull candidate misses the median bound of 25% at some corner: 3 kohm (25.01%)"));
}

TEST_CASE("the least worst median wins in either order") {
  std::vector<std::string> corners = {"tt", "ss"};
  PullCandidate first{1, {{"tt", 0.05}, {"ss", 0.20}}};
  PullCandidate second{3, {{"tt", 0.15}, {"ss", 0.10}}};
  CHECK(choose_pull({first, second}, corners, 0.25).kohm == 3);
  CHECK(choose_pull({second, first}, corners, 0.25).kohm == 3);
  PullCandidate tie{10, {{"tt", 0.15}, {"ss", 0.10}}};
  CHECK(choose_pull({tie, second}, corners, 0.25).kohm == 3);
  PullCandidate lacking{30, {{"tt", 0.01}}};
  CHECK_THROWS(choose_pull({lacking}, corners, 0.25));
}

namespace {

std::string write_csv(const std::string &name, const std::string &rows) {
  auto path = (std::filesystem::temp_directory_path() / ("sm_pull_" + name + ".csv")).string();
  std::ofstream(path) << "record,cell,corner,output,related_pin,name,value,unit,note\n" << rows;
  return path;
}

}  // namespace

TEST_CASE("kit medians are read from a fragment's CSV, and a garbled one fails") {
  auto path = write_csv("good", "refinement,x,tt,Z,A,grid,7x7,,\"a, b\"\n"
                                "kit_median,ebufn,tt,Z,TE_B,three_state_disable,0.7734,,\"median of 98, pull 10 kohm\"\n");
  auto rows = sm::character::read_kit_medians(path);
  REQUIRE(rows.size() == 1);
  CHECK(rows[0].cell == "ebufn");
  CHECK(rows[0].median == Catch::Approx(0.7734));
  CHECK_THROWS(sm::character::read_kit_medians(write_csv("garbled", "kit_median,ebufn,tt,Z,TE_B,three_state_disable,0.7x,,n\n")));
  CHECK_THROWS(sm::character::read_kit_medians(write_csv("short", "kit_median,ebufn,tt,Z\n")));
  CHECK_THROWS(sm::character::read_kit_medians("/nonexistent/fragment.csv"));
}

TEST_CASE("the pull gate fails an unlisted miss and a listed pass") {
  using sm::character::KitMedian;
  using sm::character::pull_failures;
  std::vector<KitMedian> medians = {{"ebufn", "tt", "Z", "TE_B", 0.2501}, {"ebufn", "ss", "Z", "TE_B", 0.2499}};
  auto failures = pull_failures(medians, {}, 0.25);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], Catch::Matchers::ContainsSubstring("ebufn at tt"));
  CHECK(pull_failures(medians, {{{"ebufn", "tt"}, "left out: 25.01%"}}, 0.25).empty());
  auto passing = pull_failures(medians, {{{"ebufn", "tt"}, "r"}, {{"ebufn", "ss"}, "r"}}, 0.25);
  REQUIRE(passing.size() == 1);
  CHECK_THAT(passing[0], Catch::Matchers::ContainsSubstring("ebufn at ss is listed"));
  auto unjudged = pull_failures(medians, {{{"ebufn", "tt"}, "r"}, {{"ebufn", "ff"}, "r"}}, 0.25);
  REQUIRE(unjudged.size() == 1);
  CHECK_THAT(unjudged[0], Catch::Matchers::ContainsSubstring("no disable arc of it was compared"));
}

TEST_CASE("the least worst pull is taken when every candidate is refused") {
  std::vector<std::string> corners = {"tt", "ss"};
  PullCandidate first{10, {{"tt", 0.77}, {"ss", 2.52}}};
  PullCandidate second{30, {{"tt", 1.02}, {"ss", 0.86}}};
  CHECK_THROWS(choose_pull({first, second}, corners, 0.25));
  CHECK(sm::character::least_worst_pull({first, second}, corners).kohm == 30);
  CHECK(sm::character::least_worst_pull({second, first}, corners).kohm == 30);
}

TEST_CASE("the pull gate reads committed medians for the twins outside the sample") {
  using sm::character::KitMedian;
  std::vector<KitMedian> fresh = {{"ebufn", "tt", "Z", "TE_B", 6.68}};
  std::vector<KitMedian> committed = {{"ebufn", "tt", "Z", "TE_B", 0.1}, {"ebufn", "ss", "Z", "TE_B", 2.21},
                                      {"ebufn", "ff", "Z", "TE_B", 18.85}};
  auto judged = sm::character::combine_kit_medians(fresh, {{"ebufn", "tt"}, {"inv", "tt"}}, committed);
  REQUIRE(judged.medians.size() == 3);
  CHECK(judged.medians[0].median == Catch::Approx(6.68));
  CHECK(judged.fresh == std::set<std::pair<std::string, std::string>>{{"ebufn", "tt"}});
  CHECK(judged.committed == std::set<std::pair<std::string, std::string>>{{"ebufn", "ss"}, {"ebufn", "ff"}});

  // a fresh fragment without its median hides no committed one of the same cell and corner
  auto dropped = sm::character::combine_kit_medians({}, {{"ebufn", "tt"}}, committed);
  REQUIRE(dropped.medians.size() == 2);
  auto failures = sm::character::pull_failures(dropped.medians, {{{"ebufn", "tt"}, "r"}, {{"ebufn", "ss"}, "r"}, {{"ebufn", "ff"}, "r"}}, 0.25);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], Catch::Matchers::ContainsSubstring("ebufn at tt is listed, but no disable arc"));

  CHECK_THROWS(sm::character::combine_kit_medians(fresh, {{"ebufn", "ss"}}, committed));
  CHECK_THROWS(sm::character::read_kit_medians(write_csv("committed_garbled", "kit_median,ebufn,ss,Z,TE_B,three_state_disable,,,n\n")));
}
