#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/convergence.hpp"
#include "char/library.hpp"
#include "char/stimulus.hpp"
#include "liberty/liberty.hpp"
#include "pool/pool.hpp"
#include "table/table.hpp"

namespace sm::character {

struct CornerSetup {
  std::string corner;   // tt_025C_1v80
  std::string section;  // tt, the section of sky130.lib.spice
  double vdd = 0;
  double temperature = 0;
  std::string models;   // .param and .include lines of the section
  liberty::Conventions conventions;
  std::string arc_template;
  std::string pincap_template;
  std::string tristate_template;
  std::string outcap_template;
  std::string receiver_template;
};


// the section of sky130.lib.spice for a corner named like tt_025C_1v80
std::string process_section(const std::string &corner);

struct Counts {
  int decks = 0;
  int points = 0;  // points of the tables and pin capacitances; each is settled once and measured once
  int cached_decks = 0;
  double steps = 0;  // time points of every run that was simulated or read from the cache
  double ngspice_cpu_seconds = 0;
};

// A three-state output's capacitance is charge over swing with its driver off, each edge from the
// steady state of its first level, integrated from the start of the ramp to this long after its end.
// The charge that a stack node draws later, for microseconds at ss, comes after any edge that a
// timing arc of another driver on the net would see.
constexpr double kOutputCapacitanceWindow = 1e-9;

// A disable edge is measured only where the driven level, with the pull connected at the DC point,
// stays within this share of the supply of its rail, half of the 10% that the delay is taken at, so
// that the crossing follows the driver's turn-off and not the pull's connection.
constexpr double kDisableSag = 0.05;

// throws naming where when the output's volts at the DC point with the pull connected lie further
// than kDisableSag of the supply from the rail it is driven to
void check_sag(double volts, double rail, double vdd, double pull_kohm, const std::string &where);

// pF, with the driver off: the data inputs at the stated level and the enable at its disabling level
struct OutputCapacitance {
  double rise = 0, fall = 0;
  double mean() const { return (rise + fall) / 2; }
};
OutputCapacitance output_capacitance(const CellSpec &cell, const std::string &output, bool data_high,
                                     const CornerSetup &setup, const pool::Options &options, Counts &counts);

// The external loads of a three-state output's grid: the kit's index, which is the total net
// capacitance, less the capacitance that the kit states for the pin at that corner. Throws on an
// external load of zero or less.
std::vector<double> external_loads(const std::vector<double> &kit_index, double kit_capacitance, const std::string &where);

// the external load of a deck on a point whose load index is the total net capacitance, which holds
// the output's own capacitance (zero for an output that is not three-state); throws naming where
// when nothing is left
double deck_load(double index, double own_capacitance, const std::string &where);

struct Outcome {
  bool written = false;         // false: a table missed after refinement, the cell is left out
  std::string omitted_reason;
  liberty::CellModel model;
  std::vector<std::string> csv_rows;
  Counts counts;
  int side_states = 0;
  std::vector<ConvergenceRow> convergence_rows;
  Counts convergence_counts;  // the reference runs alone
};

// the load at which the larger output slew at the largest input slew reaches the limit,
// interpolated along that row; the last load when the row stays below it, the first when
// the first point is already above it
double max_capacitance(const table::Table &rise_transition, const table::Table &fall_transition, double limit);

// index of the greatest value, the first on a tie; throws on an empty list
std::size_t first_greatest(const std::vector<double> &values);

// twin: for an own cell with a three-state output, its twin, whose output capacitance sets the loads
Outcome characterise(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive,
                     const pool::Options &options, const CellSpec *twin = nullptr);

// groups of indices into costs, to be run as one deck each: as many groups as the total cost
// allows at about least a group, and no more than slots, each cost placed on the lightest group
// in order of falling cost (a tie keeps the earlier index and the earlier group); every group
// lists its indices in rising order
std::vector<std::vector<std::size_t>> pack_points(const std::vector<double> &costs, std::size_t slots, double least);

// the edge-run plan that a deck printed for one output edge (keys PREFIX_last, _edge, _cap, _stop,
// _breakpoints and _from), against plan_edge on the settling values it printed and the settling run's
// step; throws naming where on a difference beyond the printed digits or on a missing key
void check_plan(const measure::PointValues &line, const std::string &prefix, double ramp, double settle_step,
                double share, double input_share, const std::string &where);

// one side state of one arc at given points, with the tables' settings or the convergence
// reference's; no points means the twin's grid and the centres of its cells
struct Sample {
  std::vector<std::pair<table::Point, table::Values>> values;
  Counts counts;
};
Sample sample(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive, const pool::Options &options,
              const std::string &related_pin, const std::string &output, const std::string &state,
              std::vector<table::Point> points, bool reference);

// Every figure of one written arc at the given points, the largest over its side states as its
// tables take them, with the tables' settings, run from the playback's own templates: one for
// combinational arcs and one, with the pull, for three-state enable and disable arcs. The load
// index of a three-state output holds its own capacitance, load_offset in pF, as in its tables.
struct PlaybackTemplates {
  std::string combinational, three_state;
};
Sample playback(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive, const pool::Options &options,
                const arcs::Arc &arc, double load_offset, std::vector<table::Point> points,
                const PlaybackTemplates &templates);

// The tables of one three-state arc of a twin at every point of its kit grid, without refinement,
// the load index holding the twin's own output capacitance as the library's tables do
std::array<table::Table, 4> three_state_grid(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive,
                                             const pool::Options &options, const std::string &output,
                                             arcs::TimingType type, Counts &counts);

// The output's level with every input given. A three-state output's deck holds it low through the pull while
// its driver is off, so that level is 0.
bool output_level(const CellSpec &cell, const std::string &output, const std::map<std::string, bool> &inputs);

// the first assignment of the other inputs, counting up with their names in order and the first name the
// highest bit, under which no output moves when the input does; none for a cell whose every state passes the
// input on, such as an inverter
std::optional<std::map<std::string, bool>> holding_state(const CellSpec &cell, const std::string &input);

// The receiver tables' slews: the twin's index with a point at kReceiverFirstShare of its first slew ahead of
// it, because a driver on a short net gives its sinks a slew below the kit's least input slew (8.7 ps at the
// sinks of the block's net an at ff, against 10 ps). Throws on an empty index or a first slew of zero or less.
constexpr double kReceiverFirstShare = 0.25;
std::vector<double> receiver_slews(const std::vector<double> &slews);

std::string csv_header();

// whether the run behind a fragment's CSV wrote its cell, read from the CELL.stats.json beside it;
// a missing or garbled file, or one of another cell, throws
bool fragment_written(const std::string &csv_path);

}  // namespace sm::character
