#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace sm::arcs {

struct FunctionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Liberty function syntax: ! ' & * space | + ^ ( ) 0 1 and pin names
struct Expr;
using ExprPtr = std::shared_ptr<const Expr>;

ExprPtr parse(const std::string &text);  // throws FunctionError naming the text and position
bool evaluate(const ExprPtr &expr, const std::map<std::string, bool> &values);  // throws on an unset pin
std::vector<std::string> pins(const ExprPtr &expr);  // sorted, unique

// the expression as a Verilog operand (~ & | ^, fully bracketed) and as an SDF condition
// (A0 == 1'b0 && A1 == 1'b1), the form that sdf_cond takes
std::string verilog_expression(const ExprPtr &expr);
std::string sdf_condition(const ExprPtr &expr);

enum class Sense { PositiveUnate, NegativeUnate, NonUnate };
std::string liberty_name(Sense sense);  // positive_unate, negative_unate, non_unate

enum class TimingType { Combinational, ThreeStateEnable, ThreeStateDisable };
std::string liberty_name(TimingType type);  // combinational, three_state_enable, three_state_disable

struct SideState {
  std::map<std::string, bool> others;  // every input of the cell but the related pin
  bool output_follows_input = true;    // true: output rises when the related pin rises
  // three-state arcs: others holds the side inputs under which the output ends low (enable) or
  // starts low (disable), and others_high those under which it ends or starts high
  std::map<std::string, bool> others_high;
  std::string label() const;           // "B=1" style, "" for none; "A=0 / A=1" for a three-state pair
  std::string when() const;            // Liberty when, "B" / "!B&C"; "" for none
};

struct Arc {
  std::string output;
  std::string related_pin;
  Sense sense = Sense::PositiveUnate;
  TimingType type = TimingType::Combinational;
  bool related_rises = true;  // three-state arcs: the direction of the related pin's edge
  std::vector<SideState> states;
  std::string when;      // "" for an arc that holds every state it was split from
  std::string sdf_cond;
};

// every arc of a combinational function; an input that the output does not depend on gives none
std::vector<Arc> find_arcs(const std::string &output, const std::string &function,
                           const std::vector<std::string> &inputs);

// The arcs of an output with a three_state expression: the combinational arcs of its function in
// the states that enable it, then for each pin of the expression its three_state_enable and
// three_state_disable arcs. A three-state arc's states pair the side inputs that leave the output
// low with those that leave it high. A pin in both expressions, a function that depends on an
// enable pin, or unequal counts of low and high states throws naming the output.
std::vector<Arc> find_three_state_arcs(const std::string &output, const std::string &function,
                                       const std::string &three_state, const std::vector<std::string> &inputs);

// One arc of an arc's side states for each when expression over its side inputs, with the states
// that the expression allows, its sense from theirs and its sdf_cond. A garbled expression, one
// naming a pin that is not a side input, or one that allows no state throws naming the expression.
std::vector<Arc> conditional_arcs(const Arc &arc, const std::vector<std::string> &conditions);

// a timing group of a kit cell, as its Liberty states it
struct KitTiming {
  std::string output, related_pin;
  std::string sense;  // positive_unate, negative_unate or non_unate
  std::string when, sdf_cond;
  std::string type;   // timing_type; "" is combinational
};

// the arc that a kit timing group describes: the states of the found arc whose direction fits
// the group's sense and which its when allows; throws when none does or the sense is unknown
Arc kit_arc(const Arc &arc, const KitTiming &timing);

}  // namespace sm::arcs
