#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "table/table.hpp"

namespace sm::liberty {

struct LibertyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// generic Liberty syntax tree
struct Attribute {
  std::string name;
  std::vector<std::string> values;  // simple attribute: one value; complex attribute: its arguments
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;               // library, cell, pin, timing, cell_rise ...
  std::vector<std::string> args;  // names in the parentheses, quotes removed
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;
  std::string source;  // file or label it was parsed from; set on the top-level group only

  const Attribute *attribute(const std::string &name) const;  // first, or nullptr
  const Group *group(const std::string &type, const std::string &arg = "") const;
  std::vector<const Group *> groups_of(const std::string &type) const;
};

Group parse_text(const std::string &text, const std::string &source);  // throws LibertyError with source:line
Group parse_file(const std::string &path);

// a simple attribute's text, or an empty string where the group has none
std::string text_of(const Group &group, const std::string &name);
// a simple attribute that holds one number; anything else throws naming the source and line
double number_of(const Group &group, const std::string &name);

// "0.01, 0.02" -> {0.01, 0.02}; throws on a garbled number
std::vector<double> parse_numbers(const std::string &list);
table::Table read_table(const Group &table_group);  // index_1, index_2, values
// a table of index_1 alone: its index and values; an index_2 or a count that differs throws
std::pair<std::vector<double>, std::vector<double>> read_vector_table(const Group &table_group);

// the corner's conventions, read from the kit's Liberty header, and the twins' index grids
struct Conventions {
  std::string kit;             // sky130hd
  std::string corner;          // tt_025C_1v80
  std::string kit_library;     // sky130_fd_sc_hd__tt_025C_1v80
  std::string source;          // path of the kit file read

  std::string delay_model;
  std::string time_unit, voltage_unit, current_unit, pulling_resistance_unit, leakage_power_unit;
  double capacitive_load_value = 1.0;
  std::string capacitive_load_unit;  // "pf"

  double input_threshold_pct_rise = 0, input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0, output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0, slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0, slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;

  double nom_process = 0, nom_temperature = 0, nom_voltage = 0;
  double default_max_transition = 0;
  double default_input_pin_cap = 0, default_output_pin_cap = 0, default_inout_pin_cap = 0;
  double default_fanout_load = 0, default_leakage_power_density = 0, default_cell_leakage_power = 0;
  std::string operating_conditions;  // name
  double oc_process = 0, oc_voltage = 0, oc_temperature = 0;
  std::string oc_tree_type;
  std::map<std::string, double> voltage_map;  // VPWR, VGND, VPB, VNB at least

  std::map<std::string, table::Grid> grids;  // twin cell name -> index grid of its first delay table
};

nlohmann::json to_json(const Conventions &conventions);
Conventions conventions_from_json(const nlohmann::json &json);  // throws LibertyError on a missing key

// kit "sky130hd" only; any other name throws naming it
std::string kit_liberty_path(const std::string &kit, const std::string &corner, const std::string &pdk_root);

// reads every convention from the header (a missing one throws and names it) and each twin's grid
Conventions read_conventions(const Group &kit_library, const std::string &kit, const std::string &corner,
                             const std::vector<std::string> &twins);

// written models, times in ns and capacitances in pF; the writer converts to the library's units

// CCS receiver capacitance at each input slew: 1 from the start of the input's transition to its delay
// threshold, 2 from there to its end, for the input's rising and falling edge
struct ReceiverModel {
  std::vector<double> slews;
  std::vector<double> rise_1, rise_2, fall_1, fall_2;
  bool empty() const { return slews.empty(); }
};

// the four receiver tables of a pin-level receiver_capacitance group or a timing group, in the library's
// units; a missing table, a garbled one, another slew index or a value of zero or less throws naming where
ReceiverModel read_receiver(const Group &holder, const std::string &where);

struct TimingModel {
  std::string related_pin;
  std::string timing_sense;  // positive_unate, negative_unate, non_unate
  std::string timing_type = "combinational";
  std::string when;      // optional
  std::string sdf_cond;  // optional
  table::Table cell_rise, cell_fall, rise_transition, fall_transition;
  ReceiverModel receiver;  // of the related pin while this arc's output switches; optional
};

struct InputPinModel {
  std::string name;
  double rise_capacitance = 0, fall_capacitance = 0;  // pF; capacitance is their mean
  ReceiverModel receiver;  // in a state that holds the cell's outputs; optional
};

struct OutputPinModel {
  std::string name;
  std::string function;
  std::string three_state;                           // optional
  double rise_capacitance = 0, fall_capacitance = 0;  // pF, three-state outputs with the driver off
  double max_capacitance = 0;  // pF
  std::vector<TimingModel> timing;
};

struct CellModel {
  std::string name;
  double area = 0;
  std::vector<InputPinModel> inputs;
  std::vector<OutputPinModel> outputs;
};

// one cell group, without header; tables name templates del_1_R_C by their shape
std::string write_cell(const CellModel &cell, const Conventions &conventions);

// header from the conventions, one lu_table_template for each shape the cells use, then the cells;
// a library with receiver capacitance states the thresholds that bound its two windows;
// a library that holds a three_state pin names the pull resistance (kOhm, above zero) in its header
std::string merge_library(const std::string &library_name, const Conventions &conventions,
                          const std::vector<std::string> &cell_fragments, double pull_kohm = 0);

// name and text of each cell group of a library, in file order; a text runs from the start of the line that opens
// the group to the end of the line of its closing brace, newline included, so that merge_library given these
// texts writes the library again byte for byte; a garbled library, a cell group without a name, a cell given
// twice, or a cell group that shares its first or last line with other text throws naming the source and line
std::vector<std::pair<std::string, std::string>> cell_group_texts(const std::string &text, const std::string &source);

struct FreshCell {
  std::string name;
  bool written = false;  // false: the characterisation left the cell out at this corner
  std::string text;      // its cell group, when written
};

struct MergePlan {
  std::vector<std::string> texts;      // cell groups in the order of the cells given
  std::vector<std::string> fresh;      // names taken from the sample
  std::vector<std::string> committed;  // names taken from the committed library
  std::vector<std::string> left_out;   // names in neither, each either left out by the sample or listed
};

// cells: every cell of the library, in the library description's order
// listed_left_out: cells that the pending list names as left out at this corner (names of other libraries are
// ignored); a plan whose cells were all left out has no texts, and merge_library refuses it
MergePlan plan_merge(const std::vector<std::string> &cells, const std::vector<FreshCell> &fresh,
                     const std::string &committed_text, const std::string &committed_source,
                     const std::set<std::string> &listed_left_out);

}  // namespace sm::liberty
