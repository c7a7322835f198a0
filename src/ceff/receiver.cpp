#include "ceff/receiver.hpp"
#include "ceff/number.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <tuple>

#include "arcs/arcs.hpp"

namespace sm::ceff {

namespace {

std::vector<double> numbers_of(const liberty::Attribute &attribute, const std::string &label) {
  std::string list;
  for (const auto &value : attribute.values) list += (list.empty() ? "" : ",") + value;
  try {
    return liberty::parse_numbers(list);
  } catch (const liberty::LibertyError &error) {
    throw CeffError(label + ": " + error.what());
  }
}

std::string joined(const std::vector<std::string> &names) {
  std::string text;
  for (const auto &name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

bool relates_to(const liberty::Group &timing, const std::string &pin) {
  std::istringstream related(liberty::text_of(timing, "related_pin"));
  std::string name;
  while (related >> name)
    if (name == pin) return true;
  return false;
}

// the combinational timing groups of an output whose related pins hold the pin
std::vector<const liberty::Group *> arcs_of(const liberty::Group &output, const std::string &pin) {
  std::vector<const liberty::Group *> found;
  for (const auto *timing : output.groups_of("timing")) {
    auto type = liberty::text_of(*timing, "timing_type");
    if (!type.empty() && type != "combinational") continue;
    if (relates_to(*timing, pin)) found.push_back(timing);
  }
  return found;
}

bool holds(const std::string &expression, const std::map<std::string, bool> &levels, const std::string &label) {
  try {
    return arcs::evaluate(arcs::parse(expression), levels);
  } catch (const arcs::FunctionError &error) {
    throw CeffError(label + ": " + error.what());
  }
}

}  // namespace

ReceiverTable read_receiver_table(const liberty::Group &parent, const std::string &name, const std::string &where) {
  const liberty::Group *group = parent.group(name);
  if (!group) throw CeffError(where + ": no " + name);
  ReceiverTable table;
  table.where = where + ", " + name + " at line " + std::to_string(group->line);
  try {
    std::tie(table.index, table.values) = liberty::read_vector_table(*group);
  } catch (const liberty::LibertyError &error) {
    throw CeffError(table.where + ": " + error.what());
  }

  if (table.index.size() < 2)
    throw CeffError(table.where + ": an index of " + std::to_string(table.index.size()) + " slews, fewer than two");
  if (table.index.front() < 0.0) throw CeffError(table.where + ": the index starts below zero");
  for (std::size_t i = 1; i < table.index.size(); ++i)
    if (!(table.index[i] > table.index[i - 1]))
      throw CeffError(table.where + ": the index does not rise at " + number(table.index[i]) + " ns");
  for (double value : table.values)
    if (!(value > 0.0)) throw CeffError(table.where + ": a capacitance of " + number(value) + " pF");
  return table;
}

double receiver_value(const ReceiverTable &table, double slew) {
  const auto &index = table.index;
  if (index.size() < 2 || table.values.size() != index.size())
    throw CeffError(table.where + ": not a table of one index");
  if (!std::isfinite(slew) || slew < index.front() || slew > index.back())
    throw CeffError(table.where + ": sink slew " + number(slew) + " ns lies outside the index, " +
                    number(index.front()) + " to " + number(index.back()) + " ns");
  std::size_t i = std::upper_bound(index.begin(), index.end(), slew) - index.begin();
  i = std::min(std::max<std::size_t>(i, 1), index.size() - 1);
  double t = (slew - index[i - 1]) / (index[i] - index[i - 1]);
  return table.values[i - 1] + t * (table.values[i] - table.values[i - 1]);
}

ReceiverChoice choose_receiver(const liberty::Group &cell, const std::string &instance, const std::string &pin,
                               bool rising, const std::map<std::string, bool> &sides) {
  std::string cell_name = cell.args.empty() ? std::string() : cell.args[0];
  std::string label = instance + " (" + cell_name + ") pin " + pin;
  std::string table_name = std::string("receiver_capacitance1_") + (rising ? "rise" : "fall");

  // the pins
  const liberty::Group *input = nullptr;
  std::vector<std::string> others;
  std::vector<const liberty::Group *> outputs;
  for (const auto *group : cell.groups_of("pin")) {
    if (group->args.empty()) continue;
    auto direction = liberty::text_of(*group, "direction");
    if (direction == "input") {
      if (group->args[0] == pin)
        input = group;
      else
        others.push_back(group->args[0]);
    } else if (direction == "output") {
      outputs.push_back(group);
    }
  }
  if (!input) throw CeffError(label + ": the cell has no input pin " + pin);
  for (const auto &[side, level] : sides)
    if (side != pin && std::find(others.begin(), others.end(), side) == others.end())
      throw CeffError(label + ": a level is given for " + side + ", which is no input of the cell");

  std::vector<std::string> given, missing;
  for (const auto &other : others) (sides.count(other) ? given : missing).push_back(other);

  // no side state: the group without when
  if (given.empty() && !others.empty()) {
    const liberty::Group *chosen = nullptr;
    std::string output_name;
    for (const auto *output : outputs)
      for (const auto *timing : arcs_of(*output, pin)) {
        if (!liberty::text_of(*timing, "when").empty()) continue;
        if (chosen)
          throw CeffError(label + ": outputs " + output_name + " and " + output->args[0] +
                          " both have a timing group without when related to the pin");
        chosen = timing;
        output_name = output->args[0];
      }
    if (!chosen) throw CeffError(label + ": no combinational timing group without when related to the pin");
    return {kNoSideState, read_receiver_table(*chosen, table_name, label + ", timing group of " + output_name)};
  }
  if (!missing.empty())
    throw CeffError(label + ": side levels are given for " + joined(given) + " but not for " + joined(missing));

  // the outputs that the pin moves under the side levels
  std::map<std::string, bool> levels;
  for (const auto &other : others) levels[other] = sides.at(other);
  auto low = levels, high = levels;
  low[pin] = false;
  high[pin] = true;
  const liberty::Group *switching = nullptr;
  for (const auto *output : outputs) {
    auto function = liberty::text_of(*output, "function");
    if (function.empty()) continue;
    std::string output_label = label + ": output " + output->args[0];
    bool changes = holds(function, low, output_label) != holds(function, high, output_label);

    // a disabled three-state output does not move
    auto three_state = liberty::text_of(*output, "three_state");
    if (!three_state.empty() && (holds(three_state, low, output_label) || holds(three_state, high, output_label)))
      changes = false;
    if (!changes) continue;
    if (switching)
      throw CeffError(label + ": outputs " + switching->args[0] + " and " + output->args[0] + " both switch");
    switching = output;
  }

  if (!switching) {
    const liberty::Group *group = input->group("receiver_capacitance");
    if (!group) throw CeffError(label + ": the output holds, and the pin has no receiver_capacitance group");
    return {kHolding, read_receiver_table(*group, table_name, label + ", pin-level receiver_capacitance")};
  }

  // the group whose when holds, else the one without when
  const liberty::Group *chosen = nullptr, *fallback = nullptr;
  for (const auto *timing : arcs_of(*switching, pin)) {
    auto when = liberty::text_of(*timing, "when");
    if (when.empty()) {
      if (fallback) throw CeffError(label + ": two timing groups of " + switching->args[0] + " without when");
      fallback = timing;
      continue;
    }
    if (!holds(when, levels, label + ": when \"" + when + "\"")) continue;
    if (chosen)
      throw CeffError(label + ": the when of two timing groups of " + switching->args[0] + " hold, \"" +
                      liberty::text_of(*chosen, "when") + "\" and \"" + when + "\"");
    chosen = timing;
  }
  if (!chosen) chosen = fallback;
  if (!chosen)
    throw CeffError(label + ": output " + switching->args[0] +
                    " switches, and no combinational timing group related to the pin fits the side levels");
  auto when = liberty::text_of(*chosen, "when");
  return {kSwitching, read_receiver_table(*chosen, table_name,
                                          label + ", timing group of " + switching->args[0] +
                                              (when.empty() ? std::string() : " when " + when))};
}

double receiver_derate(const liberty::Group &library) {
  std::string label = library.source.empty() ? "library" : library.source;
  for (const std::string edge : {"rise", "fall"}) {
    std::string name = "receiver_capacitance_" + edge + "_threshold_pct";
    const liberty::Attribute *attribute = library.attribute(name);
    if (!attribute) throw CeffError(label + ": no " + name);
    auto points = numbers_of(*attribute, label + ": " + name);
    double start = edge == "rise" ? 0.0 : 100.0;
    if (points.size() != 3 || points[0] != start || points[2] != 100.0 - start)
      throw CeffError(label + ": " + name + " is not " + number(start) + ", a threshold, " + number(100.0 - start));
    double input = liberty::number_of(library, "input_threshold_pct_" + edge);
    if (points[1] != input)
      throw CeffError(label + ": " + name + " ends the first table at " + number(points[1]) +
                      "%, not at the input threshold of " + number(input) + "%");
    if (input != 50.0)
      throw CeffError(label + ": the input threshold of " + number(input) +
                      "% is not the 50% crossing that the engine takes as a sink's delay");
  }
  double derate = liberty::number_of(library, "slew_derate_from_library");
  if (!std::isfinite(derate) || !(derate > 0.0))
    throw CeffError(label + ": slew_derate_from_library of " + number(derate) + " is not positive");
  return derate;
}

ReceiverStage receiver_stage(const RcTree &wire, const std::vector<std::string> &sinks,
                             const std::vector<Receiver> &receivers, const table::Table &delay,
                             const table::Table &slew, double input_slew, double lower, double upper,
                             int max_passes, double tolerance) {
  std::string label = "net " + wire.net;
  if (max_passes < 1) throw CeffError(label + ": max_passes must be at least 1");
  if (!std::isfinite(tolerance) || !(tolerance > 0.0)) throw CeffError(label + ": tolerance must be positive");

  std::map<std::string, double> load;
  for (const auto &receiver : receivers) {
    if (std::find(sinks.begin(), sinks.end(), receiver.node) == sinks.end())
      throw CeffError(label + ": receiver " + receiver.node + " is not a sink");
    if (!wire.capacitance.count(receiver.node))
      throw CeffError(label + ": receiver " + receiver.node + " is not a node of the net");
    if (load.count(receiver.node)) throw CeffError(label + ": receiver " + receiver.node + " is given twice");
    if (!std::isfinite(receiver.start) || !(receiver.start > 0.0))
      throw CeffError(label + ": receiver " + receiver.node + " starts at " + number(receiver.start) + " pF");
    if (!std::isfinite(receiver.derate) || !(receiver.derate > 0.0))
      throw CeffError(label + ": receiver " + receiver.node + " has a slew derate of " + number(receiver.derate));
    load[receiver.node] = receiver.start;
  }

  std::string moved;
  for (int pass = 1; pass <= max_passes; ++pass) {
    RcTree tree = wire;
    for (const auto &[node, capacitance] : load) tree.capacitance[node] += capacitance;
    Stage solved = stage(tree, sinks, delay, slew, input_slew, lower, upper);

    // each receiver at its own sink's slew
    std::map<std::string, double> next;
    moved.clear();
    for (const auto &receiver : receivers) {
      auto sink = std::find_if(solved.sinks.begin(), solved.sinks.end(),
                               [&](const StageSink &entry) { return entry.node == receiver.node; });
      try {
        next[receiver.node] = receiver_value(receiver.table, sink->slew / receiver.derate);
      } catch (const CeffError &error) {
        throw CeffError(label + ": " + error.what());
      }
      double before = load.at(receiver.node), after = next.at(receiver.node);
      if (moved.empty() && !settled(before, after, tolerance))
        moved = "sink " + receiver.node + " went from " + number(before) + " to " + number(after) + " pF";
    }
    if (moved.empty()) return {solved, load, pass};
    load = next;
  }
  throw CeffError(label + ": the receiver loads did not settle within " + std::to_string(max_passes) +
                  " passes; last, " + moved);
}

}  // namespace sm::ceff
