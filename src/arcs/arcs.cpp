#include "arcs/arcs.hpp"

#include <algorithm>
#include <cctype>
#include <optional>
#include <set>
#include <utility>

namespace sm::arcs {

enum class Kind { Constant, Pin, Not, And, Or, Xor };

struct Expr {
  Kind kind = Kind::Constant;
  bool constant = false;
  std::string pin;
  std::vector<ExprPtr> operands;
};

namespace {

ExprPtr make_constant(bool value) {
  auto expr = std::make_shared<Expr>();
  expr->kind = Kind::Constant;
  expr->constant = value;
  return expr;
}

ExprPtr make_pin(const std::string &name) {
  auto expr = std::make_shared<Expr>();
  expr->kind = Kind::Pin;
  expr->pin = name;
  return expr;
}

ExprPtr make_operation(Kind kind, std::vector<ExprPtr> operands) {
  auto expr = std::make_shared<Expr>();
  expr->kind = kind;
  expr->operands = std::move(operands);
  return expr;
}

bool is_name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }
bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

// precedence, highest first: ! and ', then ^, then & * and juxtaposition, then | +
class Parser {
 public:
  explicit Parser(const std::string &text) : text_(text) {}

  ExprPtr run() {
    skip_space();
    if (at_end()) fail("empty function");
    ExprPtr expr = parse_or();
    skip_space();
    if (!at_end()) {
      if (text_[position_] == ')') fail("unbalanced ')'");
      fail(std::string("unexpected '") + text_[position_] + "'");
    }
    return expr;
  }

 private:
  const std::string &text_;
  std::size_t position_ = 0;

  [[noreturn]] void fail(const std::string &reason) const {
    throw FunctionError("function \"" + text_ + "\": " + reason + " at position " +
                        std::to_string(position_));
  }

  bool at_end() const { return position_ >= text_.size(); }

  void skip_space() {
    while (!at_end() && is_space(text_[position_])) ++position_;
  }

  char peek() {
    skip_space();
    return at_end() ? '\0' : text_[position_];
  }

  bool starts_operand(char c) const {
    return c == '!' || c == '(' || is_name_start(c) || std::isdigit(static_cast<unsigned char>(c));
  }

  ExprPtr parse_or() {
    std::vector<ExprPtr> operands{parse_and()};
    while (peek() == '|' || peek() == '+') {
      ++position_;
      operands.push_back(parse_and());
    }
    return operands.size() == 1 ? operands.front() : make_operation(Kind::Or, std::move(operands));
  }

  ExprPtr parse_and() {
    std::vector<ExprPtr> operands{parse_xor()};
    while (true) {
      char next = peek();
      if (next == '&' || next == '*') {
        ++position_;
      } else if (!starts_operand(next)) {
        break;
      }
      operands.push_back(parse_xor());
    }
    return operands.size() == 1 ? operands.front() : make_operation(Kind::And, std::move(operands));
  }

  ExprPtr parse_xor() {
    std::vector<ExprPtr> operands{parse_unary()};
    while (peek() == '^') {
      ++position_;
      operands.push_back(parse_unary());
    }
    return operands.size() == 1 ? operands.front() : make_operation(Kind::Xor, std::move(operands));
  }

  ExprPtr parse_unary() {
    if (peek() == '!') {
      ++position_;
      return make_operation(Kind::Not, {parse_unary()});
    }
    ExprPtr expr = parse_primary();
    while (peek() == '\'') {
      ++position_;
      expr = make_operation(Kind::Not, {expr});
    }
    return expr;
  }

  ExprPtr parse_primary() {
    char next = peek();
    if (at_end()) fail("missing operand");

    if (next == '(') {
      ++position_;
      if (peek() == ')') fail("empty parentheses");
      ExprPtr inner = parse_or();
      if (peek() != ')') fail("unbalanced '('");
      ++position_;
      return inner;
    }

    if (is_name_start(next)) {
      std::size_t start = position_;
      while (!at_end() && is_name_char(text_[position_])) ++position_;
      return make_pin(text_.substr(start, position_ - start));
    }

    if (std::isdigit(static_cast<unsigned char>(next))) {
      std::size_t start = position_;
      while (!at_end() && is_name_char(text_[position_])) ++position_;
      std::string word = text_.substr(start, position_ - start);
      if (word == "0") return make_constant(false);
      if (word == "1") return make_constant(true);
      position_ = start;
      fail("bad constant '" + word + "'");
    }

    if (next == ')') fail("unbalanced ')'");
    fail(std::string("unexpected '") + next + "'");
  }
};

void collect_pins(const ExprPtr &expr, std::set<std::string> &names) {
  if (expr->kind == Kind::Pin) names.insert(expr->pin);
  for (const auto &operand : expr->operands) collect_pins(operand, names);
}

}  // namespace

ExprPtr parse(const std::string &text) { return Parser(text).run(); }

bool evaluate(const ExprPtr &expr, const std::map<std::string, bool> &values) {
  if (!expr) throw FunctionError("evaluate: no expression");

  switch (expr->kind) {
    case Kind::Constant:
      return expr->constant;
    case Kind::Pin: {
      auto found = values.find(expr->pin);
      if (found == values.end()) throw FunctionError("evaluate: pin " + expr->pin + " has no value");
      return found->second;
    }
    case Kind::Not:
      return !evaluate(expr->operands.front(), values);
    case Kind::And:
      return std::all_of(expr->operands.begin(), expr->operands.end(),
                         [&](const ExprPtr &operand) { return evaluate(operand, values); });
    case Kind::Or:
      return std::any_of(expr->operands.begin(), expr->operands.end(),
                         [&](const ExprPtr &operand) { return evaluate(operand, values); });
    case Kind::Xor: {
      bool result = false;
      for (const auto &operand : expr->operands) result ^= evaluate(operand, values);
      return result;
    }
  }
  throw FunctionError("evaluate: unknown expression kind");
}

std::vector<std::string> pins(const ExprPtr &expr) {
  if (!expr) throw FunctionError("pins: no expression");
  std::set<std::string> names;
  collect_pins(expr, names);
  return {names.begin(), names.end()};
}

namespace {

Sense sense_of(const std::vector<SideState> &states) {
  bool any_follows = false;
  bool any_inverts = false;
  for (const auto &state : states) (state.output_follows_input ? any_follows : any_inverts) = true;
  if (any_follows && any_inverts) return Sense::NonUnate;
  return any_follows ? Sense::PositiveUnate : Sense::NegativeUnate;
}

std::string joined(const ExprPtr &expr, const std::string &separator,
                   std::string (*render)(const ExprPtr &)) {
  std::string out;
  for (const auto &operand : expr->operands) out += (out.empty() ? "" : separator) + render(operand);
  return "(" + out + ")";
}

std::string verilog_operand(const ExprPtr &expr) {
  switch (expr->kind) {
    case Kind::Constant:
      return expr->constant ? "1'b1" : "1'b0";
    case Kind::Pin:
      return expr->pin;
    case Kind::Not:
      return "~" + verilog_operand(expr->operands.front());
    case Kind::And:
      return joined(expr, " & ", verilog_operand);
    case Kind::Or:
      return joined(expr, " | ", verilog_operand);
    case Kind::Xor:
      return joined(expr, " ^ ", verilog_operand);
  }
  throw FunctionError("verilog_expression: unknown expression kind");
}

std::string sdf_operand(const ExprPtr &expr) {
  switch (expr->kind) {
    case Kind::Constant:
      return expr->constant ? "1'b1" : "1'b0";
    case Kind::Pin:
      return expr->pin + " == 1'b1";
    case Kind::Not: {
      const auto &inner = expr->operands.front();
      if (inner->kind == Kind::Pin) return inner->pin + " == 1'b0";
      return "!(" + sdf_operand(inner) + ")";
    }
    case Kind::And:
      return joined(expr, " && ", sdf_operand);
    case Kind::Or:
      return joined(expr, " || ", sdf_operand);
    case Kind::Xor:
      return joined(expr, " ^ ", sdf_operand);
  }
  throw FunctionError("sdf_condition: unknown expression kind");
}

// the outer brackets of a bracketed whole are dropped
std::string unbracketed(const std::string &text) {
  if (text.size() < 2 || text.front() != '(' || text.back() != ')') return text;
  int depth = 0;
  for (std::size_t i = 0; i + 1 < text.size(); ++i) {
    depth += text[i] == '(' ? 1 : text[i] == ')' ? -1 : 0;
    if (depth == 0) return text;
  }
  return text.substr(1, text.size() - 2);
}

}  // namespace

std::string verilog_expression(const ExprPtr &expr) {
  if (!expr) throw FunctionError("verilog_expression: no expression");
  return unbracketed(verilog_operand(expr));
}

std::string sdf_condition(const ExprPtr &expr) {
  if (!expr) throw FunctionError("sdf_condition: no expression");
  return unbracketed(sdf_operand(expr));
}

std::string liberty_name(TimingType type) {
  switch (type) {
    case TimingType::Combinational:
      return "combinational";
    case TimingType::ThreeStateEnable:
      return "three_state_enable";
    case TimingType::ThreeStateDisable:
      return "three_state_disable";
  }
  throw FunctionError("unknown timing type");
}

std::string liberty_name(Sense sense) {
  switch (sense) {
    case Sense::PositiveUnate:
      return "positive_unate";
    case Sense::NegativeUnate:
      return "negative_unate";
    case Sense::NonUnate:
      return "non_unate";
  }
  throw FunctionError("unknown sense");
}

namespace {

std::string values_label(const std::map<std::string, bool> &values) {
  std::string text;
  for (const auto &[name, value] : values) {
    if (!text.empty()) text += ' ';
    text += name + (value ? "=1" : "=0");
  }
  return text;
}

}  // namespace

std::string SideState::label() const {
  if (others_high.empty()) return values_label(others);
  return values_label(others) + " / " + values_label(others_high);
}

std::string SideState::when() const {
  std::string text;
  for (const auto &[name, value] : others) {
    if (!text.empty()) text += '&';
    text += (value ? "" : "!") + name;
  }
  return text;
}

std::vector<Arc> find_arcs(const std::string &output, const std::string &function,
                           const std::vector<std::string> &inputs) {
  ExprPtr expr = parse(function);

  // check the input list
  std::set<std::string> declared;
  for (const auto &input : inputs) {
    if (!declared.insert(input).second)
      throw FunctionError("output " + output + ": input " + input + " is listed twice");
  }
  for (const auto &name : pins(expr)) {
    if (!declared.count(name))
      throw FunctionError("output " + output + ": function \"" + function + "\" names " + name +
                          ", which is not an input of the cell");
  }

  // a side state count of 2^20 is far beyond any cell
  if (inputs.size() > 21)
    throw FunctionError("output " + output + ": too many inputs (" +
                        std::to_string(inputs.size()) + ")");

  std::vector<Arc> arcs;
  for (const auto &related : inputs) {
    std::vector<std::string> others;
    for (const auto &input : inputs)
      if (input != related) others.push_back(input);

    Arc arc;
    arc.output = output;
    arc.related_pin = related;

    // first other input is the most significant bit
    std::size_t count = std::size_t{1} << others.size();
    for (std::size_t number = 0; number < count; ++number) {
      std::map<std::string, bool> values;
      for (std::size_t position = 0; position < others.size(); ++position)
        values[others[position]] = (number >> (others.size() - 1 - position)) & 1;

      values[related] = false;
      bool low = evaluate(expr, values);
      values[related] = true;
      bool high = evaluate(expr, values);
      if (low == high) continue;

      SideState state;
      values.erase(related);
      state.others = values;
      state.output_follows_input = high;
      arc.states.push_back(state);
    }
    if (arc.states.empty()) continue;

    arc.sense = sense_of(arc.states);

    arcs.push_back(std::move(arc));
  }
  return arcs;
}

std::vector<Arc> find_three_state_arcs(const std::string &output, const std::string &function,
                                       const std::string &three_state, const std::vector<std::string> &inputs) {
  auto where = "output " + output + " with three_state \"" + three_state + "\"";
  ExprPtr data = parse(function);
  ExprPtr off = parse(three_state);
  auto enable_pins = pins(off);
  for (const auto &pin : enable_pins) {
    if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
      throw FunctionError(where + ": " + pin + " is not an input of the cell");
    auto data_pins = pins(data);
    if (std::find(data_pins.begin(), data_pins.end(), pin) != data_pins.end())
      throw FunctionError(where + ": " + pin + " is in the function too, which is not built");
  }

  // combinational arcs, in the states that drive the output
  std::vector<Arc> out;
  for (auto arc : find_arcs(output, function, inputs)) {
    std::vector<SideState> driven;
    for (const auto &state : arc.states) {
      auto values = state.others;
      values[arc.related_pin] = false;
      if (!evaluate(off, values)) driven.push_back(state);
    }
    if (driven.empty()) continue;
    arc.states = driven;
    arc.sense = sense_of(driven);
    out.push_back(arc);
  }

  // enable and disable arcs of each pin of the expression
  for (const auto &pin : enable_pins) {
    std::vector<std::string> others;
    for (const auto &input : inputs)
      if (input != pin) others.push_back(input);
    std::vector<std::map<std::string, bool>> low, high;
    std::optional<bool> enabling_rise;
    std::size_t count = std::size_t{1} << others.size();
    for (std::size_t number = 0; number < count; ++number) {
      std::map<std::string, bool> values;
      for (std::size_t position = 0; position < others.size(); ++position)
        values[others[position]] = (number >> (others.size() - 1 - position)) & 1;
      values[pin] = false;
      bool off_low = evaluate(off, values);
      values[pin] = true;
      bool off_high = evaluate(off, values);
      if (off_low == off_high) continue;
      if (enabling_rise && *enabling_rise != off_low)
        throw FunctionError(where + ": " + pin + " enables on both edges, which is not built");
      enabling_rise = off_low;
      bool level = evaluate(data, values);
      values.erase(pin);
      (level ? high : low).push_back(values);
    }
    if (!enabling_rise) continue;
    if (low.size() != high.size() || low.empty())
      throw FunctionError(where + ": " + pin + " leaves " + std::to_string(low.size()) + " low and " +
                          std::to_string(high.size()) + " high states, which do not pair");
    for (auto type : {TimingType::ThreeStateEnable, TimingType::ThreeStateDisable}) {
      Arc arc;
      arc.output = output;
      arc.related_pin = pin;
      arc.type = type;
      bool enable = type == TimingType::ThreeStateEnable;
      arc.related_rises = enable == *enabling_rise;
      arc.sense = arc.related_rises ? Sense::PositiveUnate : Sense::NegativeUnate;
      for (std::size_t k = 0; k < low.size(); ++k) {
        SideState state;
        state.others = low[k];
        state.others_high = high[k];
        state.output_follows_input = arc.related_rises;
        arc.states.push_back(state);
      }
      out.push_back(arc);
    }
  }
  return out;
}

namespace {

std::string arc_name(const Arc &arc) { return "arc " + arc.related_pin + " to " + arc.output; }

// the states of an arc that a when expression allows
std::vector<SideState> allowed_states(const Arc &arc, const std::string &when) {
  ExprPtr expr;
  try {
    expr = parse(when);
  } catch (const FunctionError &error) {
    throw FunctionError(arc_name(arc) + ": when " + error.what());
  }
  std::set<std::string> sides;
  if (!arc.states.empty())
    for (const auto &[pin, value] : arc.states.front().others) sides.insert(pin);
  for (const auto &pin : pins(expr))
    if (!sides.count(pin))
      throw FunctionError(arc_name(arc) + ": when \"" + when + "\" names " + pin + ", which is not a side input");
  std::vector<SideState> out;
  for (const auto &state : arc.states)
    if (evaluate(expr, state.others)) out.push_back(state);
  return out;
}

}  // namespace

std::vector<Arc> conditional_arcs(const Arc &arc, const std::vector<std::string> &conditions) {
  std::vector<Arc> out;
  for (const auto &when : conditions) {
    Arc split = arc;
    split.states = allowed_states(arc, when);
    if (split.states.empty())
      throw FunctionError(arc_name(arc) + ": when \"" + when + "\" allows no side state");
    split.sense = sense_of(split.states);
    split.when = when;
    split.sdf_cond = sdf_condition(parse(when));
    out.push_back(split);
  }
  return out;
}

Arc kit_arc(const Arc &arc, const KitTiming &timing) {
  if (timing.related_pin != arc.related_pin || timing.output != arc.output)
    throw FunctionError(arc_name(arc) + ": the kit's timing group is of " + timing.related_pin + " to " +
                        timing.output);
  if (timing.type != liberty_name(arc.type) && !(timing.type.empty() && arc.type == TimingType::Combinational))
    throw FunctionError(arc_name(arc) + ": the kit's timing group is " + timing.type + ", not " + liberty_name(arc.type));
  if (arc.type != TimingType::Combinational) {
    if (!timing.when.empty()) throw FunctionError(arc_name(arc) + ": a when on a three-state arc is not built");
    if (timing.sense != liberty_name(arc.sense))
      throw FunctionError(arc_name(arc) + ": the kit's " + timing.type + " is " + timing.sense + ", the function gives " +
                          liberty_name(arc.sense));
    Arc out = arc;
    out.sdf_cond = timing.sdf_cond;
    return out;
  }
  Arc out = arc;
  out.states = timing.when.empty() ? arc.states : allowed_states(arc, timing.when);
  if (timing.sense == "positive_unate" || timing.sense == "negative_unate") {
    bool follows = timing.sense == "positive_unate";
    std::vector<SideState> kept;
    for (const auto &state : out.states)
      if (state.output_follows_input == follows) kept.push_back(state);
    out.states = kept;
  } else if (timing.sense != "non_unate") {
    throw FunctionError(arc_name(arc) + ": the kit's timing_sense \"" + timing.sense + "\" is not known");
  }
  if (out.states.empty())
    throw FunctionError(arc_name(arc) + ": no side state fits the kit's " + timing.sense +
                        (timing.when.empty() ? std::string() : " when \"" + timing.when + "\""));
  out.sense = sense_of(out.states);
  out.when = timing.when;
  out.sdf_cond = timing.sdf_cond;
  return out;
}

}  // namespace sm::arcs
