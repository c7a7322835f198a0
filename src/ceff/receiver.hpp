#pragma once

#include <map>
#include <string>
#include <vector>

#include "ceff/ceff.hpp"
#include "liberty/liberty.hpp"
#include "table/table.hpp"

namespace sm::ceff {

// a one-dimensional receiver table: capacitance in pF by the input slew in the library's terms, in ns
struct ReceiverTable {
  std::string where;  // cell, pin and group, for messages
  std::vector<double> index, values;
};

// the group name (receiver_capacitance1_rise ...) inside parent, as index_1 and values; a missing group or index, an
// index_2, an index of fewer than two slews or one that does not rise, a count of values unlike the index's, a
// garbled number and a value of zero or less throw naming where
ReceiverTable read_receiver_table(const liberty::Group &parent, const std::string &name, const std::string &where);

// linear between the index points; a slew outside the index throws naming the table, the slew and the range
double receiver_value(const ReceiverTable &table, double slew);

// the state of the sink's cell while the sink pin moves
inline const std::string kSwitching = "switching";
inline const std::string kHolding = "holding";
inline const std::string kNoSideState = "switching_no_side_state";

struct ReceiverChoice {
  std::string state;
  ReceiverTable table;
};

// The first receiver table of pin for its rising or falling input. sides holds the given levels of the instance's
// inputs; the pin's own level, if given, is not used. With every other input given, each output's function is
// evaluated with the pin at 0 and at 1: an output that changes and is enabled at both levels switches, and takes
// the combinational timing group of that output related to the pin whose when holds, else the one without when;
// with none switching the pin-level receiver_capacitance group holds. With no other input given, the timing group
// without when. Some inputs given and not others, a level for a pin that is no input of the cell, two outputs that
// switch, two groups that fit, and a missing group or table throw naming the instance, cell and pin.
ReceiverChoice choose_receiver(const liberty::Group &cell, const std::string &instance, const std::string &pin,
                               bool rising, const std::map<std::string, bool> &sides);

// slew_derate_from_library of a library whose receiver tables serve, after checking its receiver thresholds
// against the engine's: the first table must end at the input threshold, and that must be the 50% crossing that
// the engine takes as a sink's delay
double receiver_derate(const liberty::Group &library);

// a sink pin loaded with its receiver table; start is its load in the first pass, derate the
// slew_derate_from_library of the table's library
struct Receiver {
  std::string node;
  ReceiverTable table;
  double start = 0, derate = 0;
};

struct ReceiverStage {
  Stage stage;
  std::map<std::string, double> load;  // node -> pF, the load of the pass that gave the stage
  int passes = 0;
};

// The stage with each receiver's capacitance at its sink node, from its table at the sink slew of the pass before
// (the lower to upper time over the receiver's derate). Each pass solves the stage; the loop stops when no receiver's capacitance
// changes by tolerance or more between two passes, and throws naming the net after max_passes passes. Sinks without
// a receiver, such as ports, take no load.
ReceiverStage receiver_stage(const RcTree &wire, const std::vector<std::string> &sinks,
                             const std::vector<Receiver> &receivers, const table::Table &delay,
                             const table::Table &slew, double input_slew, double lower, double upper,
                             int max_passes = 10, double tolerance = 1e-3);

}  // namespace sm::ceff
