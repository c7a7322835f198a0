#include <algorithm>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/liberty.hpp"

using namespace sm::liberty;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_path(const std::string &name) { return std::string(SM_SOURCE_DIR) + "/tests/cases/liberty/" + name; }

const Conventions &case_conventions() {
  static const Conventions conventions =
      read_conventions(parse_file(case_path("header_1ps_ff.lib")), "sky130hd", "tt_025C_1v80", {});
  return conventions;
}

sm::table::Table make_table(double offset) {
  sm::table::Table table{{0.01, 0.2, 1.5}, {0.0005, 0.01, 0.3}, {}};
  for (std::size_t i = 0; i < table.index_1.size(); ++i) {
    for (std::size_t j = 0; j < table.index_2.size(); ++j) {
      table.values.push_back(offset + 0.0123456789 * (i + 1) + 0.987654321e-3 * (j + 1) * (i + 2));
    }
  }
  return table;
}

CellModel make_cell(const std::string &name, double offset) {
  CellModel cell;
  cell.name = name;
  cell.area = 3.7536 + offset;
  cell.inputs.push_back({"A", 0.004642 + offset / 10, 0.004276 + offset / 10, {}});
  OutputPinModel output;
  output.name = "Y";
  output.function = "(!A)";
  output.max_capacitance = 0.3;
  TimingModel timing;
  timing.related_pin = "A";
  timing.timing_sense = "negative_unate";
  timing.cell_rise = make_table(offset + 0.01);
  timing.cell_fall = make_table(offset + 0.02);
  timing.rise_transition = make_table(offset + 0.03);
  timing.fall_transition = make_table(offset + 0.04);
  output.timing.push_back(timing);
  cell.outputs.push_back(output);
  return cell;
}

const std::vector<std::string> kCells = {"case_inv_1", "case_inv_2", "case_inv_4"};

std::vector<std::string> written_cells() {
  std::vector<std::string> texts;
  for (std::size_t i = 0; i < kCells.size(); ++i) texts.push_back(write_cell(make_cell(kCells[i], 0.1 * i), case_conventions()));
  return texts;
}

std::string merged(const std::vector<std::string> &texts) { return merge_library("case_merged", case_conventions(), texts); }

std::string replaced(const std::string &text, const std::string &from, const std::string &to) {
  std::size_t at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.substr(0, at) + to + text.substr(at + from.size());
}

// line of the first occurrence of a piece of text
std::string line_of(const std::string &text, const std::string &piece) {
  std::size_t at = text.find(piece);
  REQUIRE(at != std::string::npos);
  return std::to_string(1 + std::count(text.begin(), text.begin() + at, '\n'));
}

std::vector<std::string> names_of(const std::vector<std::pair<std::string, std::string>> &groups) {
  std::vector<std::string> names;
  for (const auto &group : groups) names.push_back(group.first);
  return names;
}

std::vector<std::string> texts_of(const std::vector<std::pair<std::string, std::string>> &groups) {
  std::vector<std::string> texts;
  for (const auto &group : groups) texts.push_back(group.second);
  return texts;
}

const std::set<std::string> kNoneListed;

}  // namespace

TEST_CASE("the cell groups of a merged library merge into the same bytes", "[liberty][merge]") {
  auto texts = written_cells();
  std::string library = merged(texts);

  auto groups = cell_group_texts(library, "committed.lib");
  CHECK(names_of(groups) == kCells);
  CHECK(texts_of(groups) == texts);
  CHECK(merged(texts_of(groups)) == library);
}

TEST_CASE("braces inside quoted strings and comments stay inside their cell group", "[liberty][merge]") {
  auto texts = written_cells();
  texts[1] = replaced(texts[1], "        pin (\"A\") {\n",
                      "        /* an unmatched } in a comment */\n"
                      "        // another } after a line comment\n"
                      "        comment : \"a quoted \\\" } and {\";\n"
                      "        pin (\"A\") {\n");
  std::string library = merged(texts);
  REQUIRE(parse_text(library, "quoted.lib").group("cell", "case_inv_2")->attribute("comment"));

  auto groups = cell_group_texts(library, "quoted.lib");
  CHECK(names_of(groups) == kCells);
  CHECK(texts_of(groups) == texts);
  CHECK(merged(texts_of(groups)) == library);

  // between cells, the comments belong to no group
  std::string between = replaced(library, "\n    cell (\"case_inv_4\")",
                                 "\n    /* { */\n    // }\n    comment : \"}\";\n    cell (\"case_inv_4\")");
  CHECK(texts_of(cell_group_texts(between, "between.lib")) == texts);
}

TEST_CASE("a garbled library throws with its source and line", "[liberty][merge]") {
  auto texts = written_cells();
  std::string library = merged(texts);

  std::string no_value = replaced(library, "        area : 3.8536;\n", "        area : ;\n");
  CHECK_THROWS_WITH(cell_group_texts(no_value, "garbled.lib"),
                    ContainsSubstring("garbled.lib:" + line_of(no_value, "area : ;") + ":"));

  std::string unclosed = library.substr(0, library.size() - 2);
  CHECK_THROWS_WITH(cell_group_texts(unclosed, "unclosed.lib"),
                    ContainsSubstring("unclosed.lib:" + line_of(unclosed, "library (")) &&
                        ContainsSubstring("not closed"));

  CHECK_THROWS_WITH(cell_group_texts("", "empty.lib"), ContainsSubstring("empty.lib:1"));
  CHECK_THROWS_WITH(cell_group_texts(texts[0], "cell.lib"), ContainsSubstring("cell.lib:1") && ContainsSubstring("not library"));
}

TEST_CASE("a cell given twice or without a name throws with its line", "[liberty][merge]") {
  auto texts = written_cells();
  std::string library = merged(texts);

  std::string twice = library.substr(0, library.size() - 2) + "\n" + texts[0] + "}\n";
  std::string second_line = std::to_string(1 + std::count(library.begin(), library.end(), '\n'));
  CHECK_THROWS_WITH(cell_group_texts(twice, "twice.lib"),
                    ContainsSubstring("twice.lib:" + second_line + ":") && ContainsSubstring("case_inv_1") &&
                        ContainsSubstring("given twice, first at line " + line_of(library, "cell (\"case_inv_1\")")));

  std::string nameless = replaced(library, "cell (\"case_inv_2\")", "cell ()");
  CHECK_THROWS_WITH(cell_group_texts(nameless, "nameless.lib"),
                    ContainsSubstring("nameless.lib:" + line_of(nameless, "cell ()") + ":") &&
                        ContainsSubstring("without a name"));
}

TEST_CASE("a cell group shares neither its first nor its last line", "[liberty][merge]") {
  auto texts = written_cells();
  std::string library = merged(texts);
  std::string last_line = "    }\n\n    cell (\"case_inv_4\")";
  std::string brace_line = line_of(library, last_line);

  // another statement after the closing brace
  std::string statement = replaced(library, last_line, "    } default_fanout_load : 1;\n\n    cell (\"case_inv_4\")");
  REQUIRE(parse_text(statement, "statement.lib").groups_of("cell").size() == 3);
  CHECK_THROWS_WITH(cell_group_texts(statement, "statement.lib"),
                    ContainsSubstring("statement.lib:" + brace_line + ":") && ContainsSubstring("case_inv_2") &&
                        ContainsSubstring("closing brace"));

  std::string semicolon = replaced(library, last_line, "    };\n\n    cell (\"case_inv_4\")");
  CHECK_THROWS_WITH(cell_group_texts(semicolon, "semicolon.lib"), ContainsSubstring("semicolon.lib:" + brace_line + ":"));

  // blanks after the brace are part of the line
  std::string blanks = replaced(library, last_line, "    } \t\n\n    cell (\"case_inv_4\")");
  auto groups = cell_group_texts(blanks, "blanks.lib");
  CHECK(groups[1].second == texts[1].substr(0, texts[1].size() - 1) + " \t\n");
  CHECK(groups[2].second == texts[2]);

  std::string opened = replaced(library, "    cell (\"case_inv_4\")", "    default_fanout_load : 1; cell (\"case_inv_4\")");
  CHECK_THROWS_WITH(cell_group_texts(opened, "opened.lib"),
                    ContainsSubstring("opened.lib:" + line_of(opened, "default_fanout_load : 1; cell") + ":") &&
                        ContainsSubstring("first line"));
}

TEST_CASE("a merge plan without a sample gives the committed library", "[liberty][merge]") {
  auto texts = written_cells();
  std::string library = merged(texts);

  MergePlan plan = plan_merge(kCells, {}, library, "committed.lib", kNoneListed);
  CHECK(plan.texts == texts);
  CHECK(plan.committed == kCells);
  CHECK(plan.fresh.empty());
  CHECK(plan.left_out.empty());
  CHECK(merged(plan.texts) == library);

  CHECK_THROWS_WITH(plan_merge(kCells, {}, "", "missing.lib", kNoneListed), ContainsSubstring("missing.lib"));
  CHECK_THROWS_WITH(plan_merge(kCells, {}, library.substr(0, library.size() - 2), "unclosed.lib", kNoneListed),
                    ContainsSubstring("unclosed.lib:"));
  CHECK_THROWS_WITH(plan_merge({"case_inv_1", "case_inv_2", "case_inv_1", "case_inv_4"}, {}, library,
                               "committed.lib", kNoneListed),
                    ContainsSubstring("committed.lib") && ContainsSubstring("case_inv_1") && ContainsSubstring("twice"));
}

TEST_CASE("a fresh cell replaces its committed group and no other", "[liberty][merge]") {
  auto texts = written_cells();
  std::string library = merged(texts);

  // the same text
  MergePlan same = plan_merge(kCells, {{"case_inv_2", true, texts[1]}}, library, "committed.lib", kNoneListed);
  CHECK(same.fresh == std::vector<std::string>{"case_inv_2"});
  CHECK(same.committed == std::vector<std::string>{"case_inv_1", "case_inv_4"});
  CHECK(merged(same.texts) == library);

  // one changed table value
  CellModel cell = make_cell("case_inv_2", 0.1);
  cell.outputs[0].timing[0].cell_fall.values[4] += 0.001;
  std::string changed = write_cell(cell, case_conventions());
  REQUIRE(changed != texts[1]);
  MergePlan plan = plan_merge(kCells, {{"case_inv_2", true, changed}}, library, "committed.lib", kNoneListed);
  std::string result = merged(plan.texts);
  CHECK(result != library);
  CHECK(result == replaced(library, texts[1], changed));
  auto groups = cell_group_texts(result, "result.lib");
  CHECK(texts_of(groups) == std::vector<std::string>{texts[0], changed, texts[2]});
}

TEST_CASE("a cell in neither the sample nor the committed library must be listed as left out", "[liberty][merge]") {
  auto texts = written_cells();
  std::string partial = merged({texts[0], texts[2]});

  CHECK_THROWS_WITH(plan_merge(kCells, {}, partial, "partial.lib", kNoneListed),
                    ContainsSubstring("partial.lib") && ContainsSubstring("case_inv_2") &&
                        ContainsSubstring("neither"));
  CHECK_THROWS_WITH(plan_merge(kCells, {}, partial, "partial.lib", {"case_inv_8"}), ContainsSubstring("case_inv_2"));

  MergePlan plan = plan_merge(kCells, {}, partial, "partial.lib", {"case_inv_2", "case_inv_8"});
  CHECK(plan.left_out == std::vector<std::string>{"case_inv_2"});
  CHECK(plan.committed == std::vector<std::string>{"case_inv_1", "case_inv_4"});
  std::string result = merged(plan.texts);
  CHECK(result == partial);
  CHECK_THAT(result, !ContainsSubstring("case_inv_2"));
}

TEST_CASE("a written fresh cell must be in the committed library", "[liberty][merge]") {
  auto texts = written_cells();
  std::string partial = merged({texts[0], texts[2]});

  CHECK_THROWS_WITH(plan_merge(kCells, {{"case_inv_2", true, texts[1]}}, partial, "partial.lib", kNoneListed),
                    ContainsSubstring("partial.lib") && ContainsSubstring("case_inv_2") &&
                        ContainsSubstring("not in the committed library"));
  CHECK_THROWS_WITH(plan_merge(kCells, {{"case_inv_2", true, texts[1]}}, partial, "partial.lib", {"case_inv_2"}),
                    ContainsSubstring("not in the committed library"));
}

TEST_CASE("a fresh cell left out is absent from the merge", "[liberty][merge]") {
  auto texts = written_cells();
  std::string library = merged(texts);
  std::string partial = merged({texts[0], texts[2]});

  for (const auto &[committed, source] : {std::pair{library, "committed.lib"}, std::pair{partial, "partial.lib"}}) {
    MergePlan plan = plan_merge(kCells, {{"case_inv_2", false, ""}}, committed, source, kNoneListed);
    CHECK(plan.left_out == std::vector<std::string>{"case_inv_2"});
    CHECK(plan.committed == std::vector<std::string>{"case_inv_1", "case_inv_4"});
    CHECK(plan.fresh.empty());
    CHECK(merged(plan.texts) == partial);
  }
}

TEST_CASE("every committed and fresh cell must be a cell of the library", "[liberty][merge]") {
  auto texts = written_cells();
  std::string library = merged(texts);

  CHECK_THROWS_WITH(plan_merge({"case_inv_1", "case_inv_2"}, {}, library, "committed.lib", kNoneListed),
                    ContainsSubstring("committed.lib") && ContainsSubstring("case_inv_4") &&
                        ContainsSubstring("library description"));

  std::string extra = write_cell(make_cell("case_inv_8", 0.3), case_conventions());
  for (bool written : {true, false}) {
    CHECK_THROWS_WITH(plan_merge(kCells, {{"case_inv_8", written, written ? extra : ""}}, library, "committed.lib",
                                 kNoneListed),
                      ContainsSubstring("committed.lib") && ContainsSubstring("case_inv_8") &&
                          ContainsSubstring("library description"));
  }

  CHECK_THROWS_WITH(
      plan_merge(kCells, {{"case_inv_2", true, texts[1]}, {"case_inv_2", false, ""}}, library, "committed.lib",
                 kNoneListed),
      ContainsSubstring("committed.lib") && ContainsSubstring("case_inv_2") && ContainsSubstring("twice"));
  CHECK_THROWS_WITH(plan_merge(kCells, {{"", true, texts[1]}}, library, "committed.lib", kNoneListed),
                    ContainsSubstring("committed.lib") && ContainsSubstring("no name"));
}

TEST_CASE("a fresh text must be exactly one cell group of its name", "[liberty][merge]") {
  auto texts = written_cells();
  std::string library = merged(texts);
  auto plan_with = [&](const std::string &text) {
    return plan_merge(kCells, {{"case_inv_2", true, text}}, library, "committed.lib", kNoneListed);
  };
  auto refuse = [&](const std::string &text, const std::string &reason) {
    CHECK_THROWS_WITH(plan_with(text), ContainsSubstring("committed.lib") && ContainsSubstring("case_inv_2") &&
                                           ContainsSubstring("not a single cell group") && ContainsSubstring(reason));
  };

  refuse(texts[0], "names cell case_inv_1");
  refuse(texts[1] + texts[2], "unexpected text");
  refuse(texts[1].substr(0, texts[1].size() - 6), "not closed");
  refuse("", "no group");
  refuse(library, "library group");
  refuse("/* sample */\n" + texts[1], "before or after");
  refuse(texts[1] + "\n", "before or after");
  refuse(texts[1].substr(0, texts[1].size() - 1) + ";\n", "closing brace");

  // blanks after the closing brace stay on its line
  std::string blanks = texts[1].substr(0, texts[1].size() - 1) + "  \n";
  CHECK(plan_with(blanks).texts == std::vector<std::string>{texts[0], blanks, texts[2]});
}

TEST_CASE("the merge follows the order of the cells given", "[liberty][merge]") {
  auto texts = written_cells();
  std::vector<std::string> backward_cells(kCells.rbegin(), kCells.rend());
  std::vector<std::string> backward_texts(texts.rbegin(), texts.rend());

  for (const std::string &committed : {merged(texts), merged(backward_texts)}) {
    for (const auto &fresh : {std::vector<FreshCell>{{"case_inv_4", true, texts[2]}, {"case_inv_1", true, texts[0]}},
                              std::vector<FreshCell>{{"case_inv_1", true, texts[0]}, {"case_inv_4", true, texts[2]}}}) {
      MergePlan forward = plan_merge(kCells, fresh, committed, "committed.lib", kNoneListed);
      CHECK(forward.texts == texts);
      CHECK(forward.fresh == std::vector<std::string>{"case_inv_1", "case_inv_4"});
      CHECK(forward.committed == std::vector<std::string>{"case_inv_2"});

      MergePlan backward = plan_merge(backward_cells, fresh, committed, "committed.lib", kNoneListed);
      CHECK(backward.texts == backward_texts);
      CHECK(backward.fresh == std::vector<std::string>{"case_inv_4", "case_inv_1"});
    }
  }
}
