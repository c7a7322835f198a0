#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "arcs/arcs.hpp"

using Catch::Matchers::ContainsSubstring;
using namespace sm::arcs;

namespace {

bool value_of(const std::string &text, const std::map<std::string, bool> &values) {
  return evaluate(parse(text), values);
}

// compares the function with a reference over every assignment of its pins
template <typename Reference>
void check_truth_table(const std::string &text, const std::vector<std::string> &names,
                       Reference reference) {
  ExprPtr expr = parse(text);
  for (unsigned number = 0; number < (1u << names.size()); ++number) {
    std::map<std::string, bool> values;
    std::vector<bool> bits;
    for (std::size_t position = 0; position < names.size(); ++position) {
      bool bit = (number >> position) & 1;
      values[names[position]] = bit;
      bits.push_back(bit);
    }
    INFO(text << " at assignment " << number);
    CHECK(evaluate(expr, values) == reference(bits));
  }
}

}  // namespace

TEST_CASE("parse and evaluate liberty functions", "[arcs][parse]") {
  check_truth_table("!A", {"A"}, [](auto v) { return !v[0]; });
  check_truth_table("A'", {"A"}, [](auto v) { return !v[0]; });
  check_truth_table("A''", {"A"}, [](auto v) { return bool(v[0]); });
  check_truth_table("A&B", {"A", "B"}, [](auto v) { return v[0] && v[1]; });
  check_truth_table("A*B", {"A", "B"}, [](auto v) { return v[0] && v[1]; });
  check_truth_table("A B", {"A", "B"}, [](auto v) { return v[0] && v[1]; });
  check_truth_table("A B'", {"A", "B"}, [](auto v) { return v[0] && !v[1]; });
  check_truth_table("A|B", {"A", "B"}, [](auto v) { return v[0] || v[1]; });
  check_truth_table("A+B", {"A", "B"}, [](auto v) { return v[0] || v[1]; });
  check_truth_table("A^B", {"A", "B"}, [](auto v) { return v[0] != v[1]; });
  check_truth_table("(A&B)'", {"A", "B"}, [](auto v) { return !(v[0] && v[1]); });
  check_truth_table("!((A1&A2)|B1)", {"A1", "A2", "B1"},
                    [](auto v) { return !((v[0] && v[1]) || v[2]); });
  check_truth_table("(A0&!S)|(A1&S)", {"A0", "A1", "S"},
                    [](auto v) { return v[2] ? bool(v[1]) : bool(v[0]); });
  check_truth_table("A1 A2 + B1'", {"A1", "A2", "B1"},
                    [](auto v) { return (v[0] && v[1]) || !v[2]; });
  check_truth_table("  A_1  (B|C)  ", {"A_1", "B", "C"},
                    [](auto v) { return v[0] && (v[1] || v[2]); });

  CHECK(value_of("1", {}));
  CHECK_FALSE(value_of("0", {}));
  CHECK_FALSE(value_of("A&0", {{"A", true}}));
  CHECK(value_of("A|1", {{"A", false}}));
}

TEST_CASE("precedence is ! and ' first, then ^, then &, then |", "[arcs][parse]") {
  // ^ binds tighter than &: (A^B)&C is 0 here, A^(B&C) would be 1
  CHECK_FALSE(value_of("A^B&C", {{"A", true}, {"B", false}, {"C", false}}));
  CHECK_FALSE(value_of("C&A^B", {{"A", true}, {"B", false}, {"C", false}}));

  // & binds tighter than |: A|(B&C) is 1 here, (A|B)&C would be 0
  CHECK(value_of("A|B&C", {{"A", true}, {"B", false}, {"C", false}}));
  CHECK(value_of("A|B C", {{"A", true}, {"B", false}, {"C", false}}));

  // ! binds tighter than &: (!A)&B is 0 here, !(A&B) would be 1
  CHECK_FALSE(value_of("!A&B", {{"A", false}, {"B", false}}));
  CHECK_FALSE(value_of("A'&B", {{"A", false}, {"B", false}}));

  // ^ binds looser than !: (!A)^B is 1 here
  CHECK(value_of("!A^B", {{"A", false}, {"B", false}}));
}

TEST_CASE("pins are sorted and unique", "[arcs][parse]") {
  CHECK(pins(parse("B&A|!B^C1")) == std::vector<std::string>{"A", "B", "C1"});
  CHECK(pins(parse("1")).empty());
}

TEST_CASE("evaluation of an unset pin throws", "[arcs][parse]") {
  CHECK_THROWS_WITH(evaluate(parse("A&B"), {{"A", true}}), ContainsSubstring("B"));
}

TEST_CASE("garbled functions fail with their text", "[arcs][parse]") {
  for (std::string text : {"(A&B", "A&B)", "A&", "A|", "!", "A#B", "", "   ", "()", "A|&B", "2",
                           "A&(B|)", "A^", "10", "'A"}) {
    INFO("function \"" << text << "\"");
    CHECK_THROWS_AS(parse(text), FunctionError);
    CHECK_THROWS_WITH(parse(text), ContainsSubstring("\"" + text + "\""));
  }
}

TEST_CASE("sense names", "[arcs]") {
  CHECK(liberty_name(Sense::PositiveUnate) == "positive_unate");
  CHECK(liberty_name(Sense::NegativeUnate) == "negative_unate");
  CHECK(liberty_name(Sense::NonUnate) == "non_unate");
}

TEST_CASE("inverter", "[arcs][find]") {
  auto arcs = find_arcs("Y", "!A", {"A"});
  REQUIRE(arcs.size() == 1);
  CHECK(arcs[0].output == "Y");
  CHECK(arcs[0].related_pin == "A");
  CHECK(arcs[0].sense == Sense::NegativeUnate);
  REQUIRE(arcs[0].states.size() == 1);
  CHECK(arcs[0].states[0].others.empty());
  CHECK_FALSE(arcs[0].states[0].output_follows_input);
  CHECK(arcs[0].states[0].when() == "");
  CHECK(arcs[0].states[0].label() == "");
}

TEST_CASE("nand2", "[arcs][find]") {
  auto arcs = find_arcs("Y", "!(A&B)", {"A", "B"});
  REQUIRE(arcs.size() == 2);

  CHECK(arcs[0].related_pin == "A");
  CHECK(arcs[0].sense == Sense::NegativeUnate);
  REQUIRE(arcs[0].states.size() == 1);
  CHECK(arcs[0].states[0].others == std::map<std::string, bool>{{"B", true}});
  CHECK(arcs[0].states[0].when() == "B");
  CHECK(arcs[0].states[0].label() == "B=1");

  CHECK(arcs[1].related_pin == "B");
  CHECK(arcs[1].sense == Sense::NegativeUnate);
  REQUIRE(arcs[1].states.size() == 1);
  CHECK(arcs[1].states[0].when() == "A");
}

TEST_CASE("a21oi", "[arcs][find]") {
  auto arcs = find_arcs("Y", "!((A1&A2)|B1)", {"A1", "A2", "B1"});
  REQUIRE(arcs.size() == 3);

  CHECK(arcs[0].related_pin == "A1");
  CHECK(arcs[0].sense == Sense::NegativeUnate);
  REQUIRE(arcs[0].states.size() == 1);
  CHECK(arcs[0].states[0].when() == "A2&!B1");
  CHECK(arcs[0].states[0].label() == "A2=1 B1=0");

  CHECK(arcs[1].related_pin == "A2");
  REQUIRE(arcs[1].states.size() == 1);
  CHECK(arcs[1].states[0].when() == "A1&!B1");

  // A1A2 counted as a binary number, A1 most significant
  const Arc &b1 = arcs[2];
  CHECK(b1.related_pin == "B1");
  CHECK(b1.sense == Sense::NegativeUnate);
  REQUIRE(b1.states.size() == 3);
  CHECK(b1.states[0].when() == "!A1&!A2");
  CHECK(b1.states[1].when() == "!A1&A2");
  CHECK(b1.states[2].when() == "A1&!A2");
  CHECK(b1.states[0].label() == "A1=0 A2=0");
  CHECK(b1.states[1].label() == "A1=0 A2=1");
  CHECK(b1.states[2].label() == "A1=1 A2=0");
  for (const auto &state : b1.states) CHECK_FALSE(state.output_follows_input);
}

TEST_CASE("mux2", "[arcs][find]") {
  auto arcs = find_arcs("X", "(A0&!S)|(A1&S)", {"A0", "A1", "S"});
  REQUIRE(arcs.size() == 3);

  CHECK(arcs[0].related_pin == "A0");
  CHECK(arcs[0].sense == Sense::PositiveUnate);
  REQUIRE(arcs[0].states.size() == 2);
  CHECK(arcs[0].states[0].when() == "!A1&!S");
  CHECK(arcs[0].states[1].when() == "A1&!S");
  CHECK(arcs[0].states[0].output_follows_input);
  CHECK(arcs[0].states[1].output_follows_input);

  CHECK(arcs[1].related_pin == "A1");
  CHECK(arcs[1].sense == Sense::PositiveUnate);
  REQUIRE(arcs[1].states.size() == 2);
  CHECK(arcs[1].states[0].when() == "!A0&S");
  CHECK(arcs[1].states[1].when() == "A0&S");

  const Arc &select = arcs[2];
  CHECK(select.related_pin == "S");
  CHECK(select.sense == Sense::NonUnate);
  REQUIRE(select.states.size() == 2);
  CHECK(select.states[0].when() == "!A0&A1");
  CHECK(select.states[0].output_follows_input);
  CHECK(select.states[1].when() == "A0&!A1");
  CHECK_FALSE(select.states[1].output_follows_input);
}

TEST_CASE("xor2 is non-unate on both inputs", "[arcs][find]") {
  auto arcs = find_arcs("X", "A^B", {"A", "B"});
  REQUIRE(arcs.size() == 2);
  for (const auto &arc : arcs) {
    CHECK(arc.sense == Sense::NonUnate);
    CHECK(arc.states.size() == 2);
  }
}

TEST_CASE("an input the output does not depend on gives no arc", "[arcs][find]") {
  // C is an input of the cell but absent from the function
  auto arcs = find_arcs("Y", "!A", {"A", "C"});
  REQUIRE(arcs.size() == 1);
  CHECK(arcs[0].related_pin == "A");
  REQUIRE(arcs[0].states.size() == 2);
  CHECK(arcs[0].states[0].when() == "!C");
  CHECK(arcs[0].states[1].when() == "C");

  // B is named but redundant
  arcs = find_arcs("X", "A|(A&B)", {"A", "B"});
  REQUIRE(arcs.size() == 1);
  CHECK(arcs[0].related_pin == "A");
  CHECK(arcs[0].sense == Sense::PositiveUnate);

  CHECK(find_arcs("Y", "1", {"A"}).empty());
}

TEST_CASE("a pin missing from the input list throws naming it", "[arcs][find]") {
  CHECK_THROWS_AS(find_arcs("Y", "!(A&B)", {"A"}), FunctionError);
  CHECK_THROWS_WITH(find_arcs("Y", "!(A&Bogus)", {"A"}), ContainsSubstring("Bogus"));
  CHECK_THROWS_AS(find_arcs("Y", "!(A&", {"A"}), FunctionError);
  CHECK_THROWS_AS(find_arcs("Y", "!A", {"A", "A"}), FunctionError);
}

TEST_CASE("functions render as Verilog operands and SDF conditions", "[arcs][render]") {
  CHECK(verilog_expression(parse("!A")) == "~A");
  CHECK(verilog_expression(parse("(A0&!S)|(A1&S)")) == "(A0 & ~S) | (A1 & S)");
  CHECK(verilog_expression(parse("!((A1&A2)|B1)")) == "~((A1 & A2) | B1)");
  CHECK(verilog_expression(parse("A^B'")) == "A ^ ~B");
  CHECK(verilog_expression(parse("A|1")) == "A | 1'b1");

  CHECK(sdf_condition(parse("!A0&A1")) == "A0 == 1'b0 && A1 == 1'b1");
  CHECK(sdf_condition(parse("A0&!A1")) == "A0 == 1'b1 && A1 == 1'b0");
  CHECK(sdf_condition(parse("B")) == "B == 1'b1");
  CHECK(sdf_condition(parse("A|!(B&C)")) == "A == 1'b1 || !((B == 1'b1 && C == 1'b1))");
  CHECK_THROWS_AS(verilog_expression(nullptr), FunctionError);
  CHECK_THROWS_AS(sdf_condition(nullptr), FunctionError);
}

TEST_CASE("the mux select splits into conditional arcs that fit its truth table", "[arcs][when]") {
  auto arcs = find_arcs("X", "(A0&!S)|(A1&S)", {"A0", "A1", "S"});
  REQUIRE(arcs.size() == 3);
  auto split = conditional_arcs(arcs[2], {"!A0&A1", "A0&!A1"});
  REQUIRE(split.size() == 2);

  auto mux = [](bool a0, bool a1, bool s) { return s ? a1 : a0; };
  const std::vector<std::pair<bool, bool>> allowed = {{false, true}, {true, false}};
  for (std::size_t k = 0; k < split.size(); ++k) {
    const auto &arc = split[k];
    INFO("when " << arc.when);
    REQUIRE(arc.states.size() == 1);
    auto [a0, a1] = allowed[k];
    CHECK(arc.states[0].others == std::map<std::string, bool>{{"A0", a0}, {"A1", a1}});
    bool low = mux(a0, a1, false), high = mux(a0, a1, true);
    REQUIRE(low != high);
    CHECK(arc.states[0].output_follows_input == high);
    CHECK(arc.sense == (high ? Sense::PositiveUnate : Sense::NegativeUnate));
  }
  CHECK(split[0].when == "!A0&A1");
  CHECK(split[0].sdf_cond == "A0 == 1'b0 && A1 == 1'b1");
  CHECK(split[1].when == "A0&!A1");
  CHECK(split[1].sdf_cond == "A0 == 1'b1 && A1 == 1'b0");

  // a when that allows both states keeps the non-unate sense
  auto both = conditional_arcs(arcs[2], {"A0|A1"});
  REQUIRE(both.size() == 1);
  CHECK(both[0].states.size() == 2);
  CHECK(both[0].sense == Sense::NonUnate);
}

TEST_CASE("a garbled or empty when fails and names it", "[arcs][when]") {
  auto select = find_arcs("X", "(A0&!S)|(A1&S)", {"A0", "A1", "S"})[2];
  CHECK_THROWS_WITH(conditional_arcs(select, {"!A0&"}), ContainsSubstring("\"!A0&\""));
  CHECK_THROWS_WITH(conditional_arcs(select, {"!A0&Q"}), ContainsSubstring("Q"));
  CHECK_THROWS_WITH(conditional_arcs(select, {"!A0&S"}), ContainsSubstring("not a side input"));
  CHECK_THROWS_WITH(conditional_arcs(select, {"A0&A1"}), ContainsSubstring("allows no side state"));
}

TEST_CASE("kit timing groups pick states by sense and when", "[arcs][kit]") {
  auto arcs = find_arcs("X", "(A0&!S)|(A1&S)", {"A0", "A1", "S"});
  auto rising = kit_arc(arcs[2], {"X", "S", "positive_unate", "", ""});
  REQUIRE(rising.states.size() == 1);
  CHECK(rising.states[0].label() == "A0=0 A1=1");
  CHECK(rising.sense == Sense::PositiveUnate);
  CHECK(rising.when.empty());

  auto falling = kit_arc(arcs[2], {"X", "S", "negative_unate", "", ""});
  REQUIRE(falling.states.size() == 1);
  CHECK(falling.states[0].label() == "A0=1 A1=0");

  auto every = kit_arc(arcs[2], {"X", "S", "non_unate", "", ""});
  CHECK(every.states.size() == 2);

  auto b1 = find_arcs("Y", "!((A1&A2)|B1)", {"A1", "A2", "B1"})[2];
  auto some = kit_arc(b1, {"Y", "B1", "negative_unate", "!A1", "A1 == 1'b0"});
  REQUIRE(some.states.size() == 2);
  CHECK(some.when == "!A1");
  CHECK(some.sdf_cond == "A1 == 1'b0");

  CHECK_THROWS_WITH(kit_arc(b1, {"Y", "B1", "positive_unate", "", ""}), ContainsSubstring("no side state"));
  CHECK_THROWS_WITH(kit_arc(b1, {"Y", "B1", "unate", "", ""}), ContainsSubstring("not known"));
  CHECK_THROWS_WITH(kit_arc(b1, {"Y", "A1", "negative_unate", "", ""}), ContainsSubstring("A1 to Y"));
}

TEST_CASE("a three-state buffer has a data arc while enabled and an enable and a disable arc") {
  auto found = find_three_state_arcs("Z", "A", "!EN", {"A", "EN"});
  REQUIRE(found.size() == 3);
  CHECK(found[0].related_pin == "A");
  CHECK(found[0].type == TimingType::Combinational);
  REQUIRE(found[0].states.size() == 1);
  CHECK(found[0].states[0].label() == "EN=1");
  CHECK(found[0].sense == Sense::PositiveUnate);

  CHECK(found[1].type == TimingType::ThreeStateEnable);
  CHECK(found[1].related_pin == "EN");
  CHECK(found[1].related_rises);
  CHECK(found[1].sense == Sense::PositiveUnate);
  REQUIRE(found[1].states.size() == 1);
  CHECK(found[1].states[0].label() == "A=0 / A=1");

  CHECK(found[2].type == TimingType::ThreeStateDisable);
  CHECK_FALSE(found[2].related_rises);
  CHECK(found[2].sense == Sense::NegativeUnate);
}

TEST_CASE("an active-low enable turns both senses") {
  auto found = find_three_state_arcs("Z", "(A)", "(TE_B)", {"A", "TE_B"});
  REQUIRE(found.size() == 3);
  CHECK(found[0].states[0].label() == "TE_B=0");
  CHECK(found[1].sense == Sense::NegativeUnate);
  CHECK_FALSE(found[1].related_rises);
  CHECK(found[2].sense == Sense::PositiveUnate);
  CHECK(found[2].related_rises);
  CHECK(liberty_name(found[1].type) == "three_state_enable");
  CHECK(liberty_name(found[2].type) == "three_state_disable");
}

TEST_CASE("an inverting three-state output pairs its states by the level they leave") {
  auto found = find_three_state_arcs("Z", "!A", "!EN", {"A", "EN"});
  REQUIRE(found.size() == 3);
  CHECK(found[1].states[0].label() == "A=1 / A=0");
}

TEST_CASE("a three-state expression that cannot be built throws") {
  CHECK_THROWS(find_three_state_arcs("Z", "A&EN", "!EN", {"A", "EN"}));
  CHECK_THROWS(find_three_state_arcs("Z", "A", "!E", {"A", "EN"}));
  CHECK_THROWS(find_three_state_arcs("Z", "A", "!EN&", {"A", "EN"}));
  CHECK_THROWS(find_three_state_arcs("Z", "A&B", "!EN", {"A", "B", "EN"}));  // one high state against three low
}

TEST_CASE("a kit three-state group must agree with the function's sense") {
  auto found = find_three_state_arcs("Z", "A", "TE_B", {"A", "TE_B"});
  KitTiming enable{"Z", "TE_B", "negative_unate", "", "", "three_state_enable"};
  CHECK(kit_arc(found[1], enable).type == TimingType::ThreeStateEnable);
  KitTiming wrong{"Z", "TE_B", "positive_unate", "", "", "three_state_enable"};
  CHECK_THROWS(kit_arc(found[1], wrong));
  KitTiming other{"Z", "TE_B", "positive_unate", "", "", "three_state_disable"};
  CHECK_THROWS(kit_arc(found[1], other));
  CHECK(kit_arc(found[2], other).type == TimingType::ThreeStateDisable);
}
