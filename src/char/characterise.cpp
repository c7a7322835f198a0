#include "char/characterise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <thread>

#include <nlohmann/json.hpp>

#include "arcs/arcs.hpp"
#include "char/convergence.hpp"
#include "char/side_states.hpp"
#include "char/pull.hpp"
#include "char/stimulus.hpp"
#include "deck/deck.hpp"

namespace sm::character {

using deck::format_number;
using table::Point;
using table::Values;

namespace {

constexpr double kSettledShare = 0.01;
constexpr double kReltol = 1e-4;

// the convergence reference: a quarter of the step cap and reltol ten times tighter
constexpr double kReferenceShare = 0.25;
constexpr double kReferenceReltol = 1e-5;

// time points a deck should carry at least, about ten times its model load of 0.3 s
constexpr double kDeckSteps = 40000;

// the deck prints its plan to six digits
constexpr double kPlanAgreement = 1e-5;

std::string node(const std::string &pin) { return "n_" + pin; }

std::string connections(const CellSpec &cell, const deck::Subckt &subckt) {
  std::string out;
  for (const auto &port : subckt.ports) {
    std::string net;
    if (port == "VPWR" || port == "VPB") {
      net = "vpwr";
    } else if (port == "VGND" || port == "VNB") {
      net = "vgnd";
    } else if (std::find(cell.inputs.begin(), cell.inputs.end(), port) != cell.inputs.end() ||
               cell.functions.count(port)) {
      net = node(port);
    } else {
      throw std::runtime_error("cell " + cell.name + ": subckt port " + port + " is neither a pin nor a supply");
    }
    out += (out.empty() ? "" : " ") + net;
  }
  return out;
}

std::string side_sources(const arcs::SideState &state, double vdd) {
  std::string out;
  for (const auto &[pin, high] : state.others)
    out += "vside_" + pin + " " + node(pin) + " 0 " + (high ? format_number(vdd) : std::string("0")) + "\n";
  return out;
}

// the fields that every deck of a cell fills, from its title to its subckt; the caller adds the rest
std::map<std::string, std::string> deck_fields(const CornerSetup &setup, const std::string &title,
                                               const std::string &netlist, double reltol, const arcs::SideState &state,
                                               const std::string &pin, const std::string &connections,
                                               const std::string &subckt) {
  return {{"title", title},
          {"models", setup.models},
          {"netlist", netlist},
          {"temp", format_number(setup.temperature)},
          {"reltol", format_number(reltol)},
          {"vdd", format_number(setup.vdd)},
          {"side_sources", side_sources(state, setup.vdd)},
          {"pin", pin},
          {"connections", connections},
          {"subckt", subckt}};
}

// deck lines that set the side inputs before one edge of a three-state point
std::string side_levels(const std::map<std::string, bool> &levels, double vdd) {
  std::string out;
  for (const auto &[pin, high] : levels)
    out += "alter vside_" + pin + " dc = " + (high ? format_number(vdd) : std::string("0")) + "\n";
  return out;
}

std::string csv_field(const std::string &text) {
  if (text.find_first_of(",\"") == std::string::npos) return text;
  std::string out = "\"";
  for (char c : text) out += (c == '"') ? std::string("\"\"") : std::string(1, c);
  return out + "\"";
}

std::string csv_row(const std::vector<std::string> &fields) {
  std::string out;
  for (std::size_t i = 0; i < fields.size(); ++i) out += (i ? "," : "") + csv_field(fields[i]);
  return out;
}

std::string job_tag(const std::string &text) {
  std::string out;
  for (char c : text) out += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
  return out;
}

struct ArcContext {
  const CellSpec *cell = nullptr;
  const CornerSetup *setup = nullptr;
  const arcs::Arc *arc = nullptr;
  std::string connections;
  std::string subckt;
  Thresholds thresholds;
  DriveBounds drive;
  const pool::Options *options = nullptr;
  Counts *counts = nullptr;
  std::vector<std::map<Point, Values>> measured;  // every state of the arc, by the index into arc->states
  int batch = 0;
  double load_offset = 0;  // pF, a three-state output's own capacitance, which its load index holds
  std::set<std::size_t> sag_checked;  // disable arcs: states whose driven levels passed the guard
};

// the output must sit within 1% of its rail at the end of each settling run, checked before the cache keeps it
std::map<std::string, std::pair<double, double>> settled_ranges(double vdd) {
  return {{"rise_end", {vdd * (1 - kSettledShare), vdd * (1 + kSettledShare)}},
          {"fall_end", {-vdd * kSettledShare, vdd * kSettledShare}}};
}

Values point_values(const measure::PointValues &line, double derate) {
  Values values;
  values[table::CellRise] = line.at("cell_rise") * 1e9;
  values[table::CellFall] = line.at("cell_fall") * 1e9;
  values[table::RiseTransition] = line.at("rise_transition") / derate * 1e9;
  values[table::FallTransition] = line.at("fall_transition") / derate * 1e9;
  return values;
}

std::size_t slots(const pool::Options &options) {
  if (options.jobs > 0) return static_cast<std::size_t>(options.jobs);
  return std::max(1u, std::thread::hardware_concurrency());
}

std::string state_label(const arcs::SideState &state) {
  return state.label().empty() ? std::string("no side inputs") : state.label();
}

pool::Job arc_job(const ArcContext &context, std::size_t state, const std::string &kind, const std::string &tag,
                  double reltol, const std::string &body, int points, double cost) {
  const auto &setup = *context.setup;
  const auto &arc = *context.arc;
  auto title = context.cell->name + " " + arc.related_pin + " to " + arc.output + " " +
               state_label(arc.states[state]) + " " + setup.corner + " " + kind;
  pool::Job job;
  job.name = job_tag(context.cell->name + "_" + arc.related_pin + "_" + arc.output + "_s" + std::to_string(state) +
                     "_p" + std::to_string(context.batch) + "_" + tag);
  auto fields = deck_fields(setup, title, context.cell->netlist, reltol, arc.states[state], node(arc.related_pin),
                            context.connections, context.subckt);
  fields["output"] = node(arc.output);
  fields["points"] = body;
  if (arc.type == arcs::TimingType::Combinational) {
    job.deck = deck::fill(setup.arc_template, fields);
  } else {
    fields["pull_ohms"] = format_number(context.cell->pull_kohm * 1e3);
    job.deck = deck::fill(setup.tristate_template, fields);
  }
  job.expect.points = points;
  job.cost = cost;
  return job;
}

Nodes nodes_of(const ArcContext &context, std::size_t state) {
  return {node(context.arc->related_pin), node(context.arc->output),
          context.arc->states[state].output_follows_input};
}

void tally(Counts &counts, const pool::Result &result, int points) {
  counts.decks += 1;
  counts.points += points;
  counts.cached_decks += result.cached ? 1 : 0;
  counts.ngspice_cpu_seconds += result.ngspice_cpu_seconds;
  for (const auto &line : result.points) counts.steps += line.at("steps_a") + line.at("steps_b");
}

// a deck of DC points alone counts its CPU and no measured point
void tally_sag(Counts &counts, const pool::Result &result) {
  counts.decks += 1;
  counts.cached_decks += result.cached ? 1 : 0;
  counts.ngspice_cpu_seconds += result.ngspice_cpu_seconds;
}

// settling and edge runs of each listed side state at its listed points; share and reltol are
// those of the tables or of the convergence reference
std::vector<std::map<Point, Values>> measure(ArcContext &context, const std::vector<StateRequest> &requests,
                                             double share, double reltol, Counts &counts, const std::string &tag) {
  const auto &setup = *context.setup;

  // a pull that moves the driven level past the guard measures its own connection, so the DC
  // points are checked before any edge runs, which would otherwise take a step fitted to that jump
  std::vector<std::size_t> unguarded;
  if (context.arc->type == arcs::TimingType::ThreeStateDisable)
    for (const auto &[state, points] : requests)
      if (!context.sag_checked.count(state) && std::find(unguarded.begin(), unguarded.end(), state) == unguarded.end())
        unguarded.push_back(state);
  if (!unguarded.empty()) {
    std::string body;
    for (std::size_t position = 0; position < unguarded.size(); ++position) {
      const auto &pair = context.arc->states[unguarded[position]];
      body += disable_sag_point(static_cast<int>(position), side_levels(pair.others_high, setup.vdd),
                                side_levels(pair.others, setup.vdd), context.arc->related_rises, setup.vdd,
                                nodes_of(context, unguarded[position]));
    }
    auto job = arc_job(context, unguarded.front(), tag + " driven levels", tag + "_sag", reltol, body,
                       static_cast<int>(unguarded.size()), 1);
    job.expect.keys = {"fall_sag", "rise_sag"};
    auto result = pool::run({job}, *context.options).at(0);
    tally_sag(counts, result);
    for (std::size_t position = 0; position < unguarded.size(); ++position) {
      const auto &line = result.points.at(position);
      auto where = "deck " + job.name + " point " + std::to_string(position);
      check_sag(line.at("fall_sag"), setup.vdd, setup.vdd, context.cell->pull_kohm, where + " (fall_sag)");
      check_sag(line.at("rise_sag"), 0.0, setup.vdd, context.cell->pull_kohm, where + " (rise_sag)");
      context.sag_checked.insert(unguarded[position]);
    }
  }

  std::vector<pool::Job> jobs;
  std::vector<std::pair<std::size_t, std::vector<Point>>> plan;
  std::vector<std::vector<std::array<SettleRun, 2>>> plan_runs;
  for (std::size_t position = 0; position < requests.size(); ++position) {
    const auto &[state, points] = requests[position];
    const auto &arc = *context.arc;
    bool three_state = arc.type != arcs::TimingType::Combinational;
    bool disable = arc.type == arcs::TimingType::ThreeStateDisable;

    // a disabled output moves through the pull, so its settling time follows the pull
    auto drive = context.drive;
    if (disable) drive.settle_kohm = std::max(drive.settle_kohm, context.cell->pull_kohm);
    std::vector<std::array<SettleRun, 2>> runs;
    std::vector<double> costs;
    for (const auto &[slew, load] : points) {
      deck_load(load, context.load_offset, "cell " + context.cell->name + " output " + arc.output);
      auto falling = plan_settle(context.thresholds, three_state ? arc.related_rises : false, slew, load, drive);
      auto rising = plan_settle(context.thresholds, three_state ? arc.related_rises : true, slew, load, drive);
      runs.push_back({falling, rising});
      costs.push_back(estimate_cost(falling, rising, load, drive));
    }
    auto groups = pack_points(costs, slots(*context.options), kDeckSteps);
    for (std::size_t group = 0; group < groups.size(); ++group) {
      std::string body;
      std::vector<Point> block;
      std::vector<std::array<SettleRun, 2>> block_runs;
      double cost = 0;
      for (auto index : groups[group]) {
        auto [slew, load] = points[index];
        ArcPoint point{static_cast<int>(block.size()), slew, deck_load(load, context.load_offset, context.cell->name)};
        if (three_state) {
          // the falling output ends low after an enable edge and starts high before a disable edge
          const auto &pair = arc.states[state];
          ThreeStateEdge falling{runs[index][0], false, disable, side_levels(disable ? pair.others_high : pair.others, setup.vdd)};
          ThreeStateEdge rising{runs[index][1], true, disable, side_levels(disable ? pair.others : pair.others_high, setup.vdd)};
          body += three_state_point(point, falling, rising, arc.related_rises, share, reltol, context.thresholds,
                                    setup.vdd, nodes_of(context, state));
        } else {
          body += arc_point(point, runs[index][0], runs[index][1], share, reltol, context.thresholds, setup.vdd,
                            nodes_of(context, state));
        }
        block.push_back(points[index]);
        block_runs.push_back(runs[index]);
        cost += costs[index];
      }
      auto job = arc_job(context, state, tag, tag + "_b" + std::to_string(group), reltol, body,
                         static_cast<int>(block.size()), cost);
      for (const auto *prefix : {"rise", "fall"})
        for (const auto *key : {"_transition", "_last", "_edge", "_end", "_cap", "_stop", "_breakpoints", "_from"})
          job.expect.keys.push_back(prefix + std::string(key));
      job.expect.keys.insert(job.expect.keys.end(), {"cell_rise", "cell_fall", "steps_a", "steps_b"});
      job.expect.positive_keys = {"rise_transition", "fall_transition", "rise_last", "fall_last",
                                  "rise_edge",       "fall_edge",       "rise_cap",  "fall_cap"};
      job.expect.ranges = settled_ranges(setup.vdd);
      jobs.push_back(job);
      plan.emplace_back(position, block);
      plan_runs.push_back(block_runs);
    }
  }

  auto results = pool::run(jobs, *context.options);
  std::vector<std::map<Point, Values>> out(requests.size());
  for (std::size_t j = 0; j < results.size(); ++j) {
    const auto &[position, block] = plan[j];
    bool follows = context.arc->states[requests[position].first].output_follows_input;
    tally(counts, results[j], static_cast<int>(block.size()));
    for (std::size_t k = 0; k < block.size(); ++k) {
      const auto &line = results[j].points[k];
      auto where = "deck " + jobs[j].name + " point " + std::to_string(k);
      const auto &[edge_a, edge_b] = plan_runs[j][k];
      const auto &thresholds = context.thresholds;
      if (context.arc->type != arcs::TimingType::Combinational) {
        bool rises = context.arc->related_rises;
        check_plan(line, "fall", edge_a.ramp, edge_a.step, share, input_share(thresholds, rises), where);
        check_plan(line, "rise", edge_b.ramp, edge_b.step, share, input_share(thresholds, rises), where);
        out[position][block[k]] = point_values(line, context.thresholds.derate);
        continue;
      }
      check_plan(line, follows ? "fall" : "rise", edge_a.ramp, edge_a.step, share, input_share(thresholds, false), where);
      check_plan(line, follows ? "rise" : "fall", edge_b.ramp, edge_b.step, share, input_share(thresholds, true), where);
      out[position][block[k]] = point_values(line, context.thresholds.derate);
    }
  }
  return out;
}

ArcContext arc_context(const CellSpec &cell, const CornerSetup &setup, const arcs::Arc &arc, const DriveBounds &drive,
                       const pool::Options &options, Counts &counts) {
  ArcContext context;
  auto subckt = deck::find_subckt(cell.netlist, cell.name);
  context.cell = &cell;
  context.setup = &setup;
  context.arc = &arc;
  context.connections = connections(cell, subckt);
  context.subckt = subckt.name;
  context.thresholds = thresholds(setup.conventions);
  context.drive = drive;
  context.options = &options;
  context.counts = &counts;
  return context;
}

// the tables' runs of the states of one written arc, through the store of every state of its pin
StateMeasure table_measure(ArcContext &context, const std::vector<std::size_t> &family_states) {
  return [&context, family_states](const std::vector<StateRequest> &requests) {
    ++context.batch;
    std::vector<StateRequest> missing;
    for (const auto &[state, points] : requests) {
      auto family = family_states.at(state);
      std::vector<Point> wanted;
      for (const auto &point : points)
        if (!context.measured[family].count(point)) wanted.push_back(point);
      if (!wanted.empty()) missing.emplace_back(family, wanted);
    }
    auto measured = measure(context, missing, 1.0, kReltol, *context.counts, "edges");
    for (std::size_t k = 0; k < missing.size(); ++k)
      for (const auto &[point, values] : measured[k]) context.measured[missing[k].first][point] = values;

    std::vector<std::map<Point, Values>> out;
    for (const auto &[state, points] : requests) {
      std::map<Point, Values> values;
      for (const auto &point : points) values[point] = context.measured[family_states.at(state)].at(point);
      out.push_back(values);
    }
    return out;
  };
}

std::array<bool, 4> written_figures(const arcs::Arc &arc) {
  if (arc.type == arcs::TimingType::ThreeStateDisable) return {true, true, false, false};
  return {true, true, true, true};
}

// the reference run at the sample points of each side state, on the grid that the state was run on
std::vector<ConvergenceRow> convergence(ArcContext &context, const std::vector<table::Grid> &grids, Counts &counts) {
  ++context.batch;
  auto span = (context.thresholds.upper_rise - context.thresholds.lower_rise) / 100.0;
  std::vector<StateRequest> requests;
  for (std::size_t state = 0; state < grids.size(); ++state)
    requests.emplace_back(state, convergence_points(
                                     grids[state], [&](const Point &point) { return context.measured[state].at(point); },
                                     span));
  auto reference = measure(context, requests, kReferenceShare, kReferenceReltol, counts, "reference");

  std::vector<ConvergenceRow> rows;
  for (std::size_t k = 0; k < requests.size(); ++k) {
    const auto &[state, points] = requests[k];
    for (const auto &point : points)
      for (int figure = 0; figure < 4; ++figure) {
        if (!written_figures(*context.arc)[figure]) continue;
        ConvergenceRow row;
        row.cell = context.cell->name;
        row.corner = context.setup->corner;
        row.output = context.arc->output;
        row.related_pin = context.arc->related_pin;
        row.state = state_label(context.arc->states[state]);
        if (context.arc->type != arcs::TimingType::Combinational) row.state += " " + arcs::liberty_name(context.arc->type);
        row.slew = point.first;
        row.load = point.second;
        row.figure = table::kFigureNames[figure];
        row.value = context.measured[state].at(point)[figure];
        row.reference = reference[k].at(point)[figure];
        rows.push_back(row);
      }
  }
  return rows;
}

double mean_delay(const std::array<table::Table, 4> &tables) {
  double sum = 0;
  const auto &rise = tables[table::CellRise].values, &fall = tables[table::CellFall].values;
  for (std::size_t i = 0; i < rise.size(); ++i) sum += std::max(rise[i], fall[i]);
  return rise.empty() ? 0 : sum / static_cast<double>(rise.size());
}

// over the start grid, where every state of the arc was run
std::size_t slowest_state(const ArcContext &context, const std::vector<std::size_t> &states, const table::Grid &grid) {
  std::vector<double> sums(states.size(), 0.0);
  for (std::size_t state = 0; state < sums.size(); ++state)
    for (double slew : grid.slews)
      for (double load : grid.loads) {
        const auto &values = context.measured.at(states[state]).at({slew, load});
        sums[state] += std::max(values[table::CellRise], values[table::CellFall]);
      }
  return states[first_greatest(sums)];
}

// indices of an arc's states among the states of its pin's every-state arc
std::vector<std::size_t> family_indices(const arcs::Arc &family, const arcs::Arc &arc) {
  std::vector<std::size_t> out;
  for (const auto &state : arc.states) {
    auto found = std::find_if(family.states.begin(), family.states.end(),
                              [&](const arcs::SideState &candidate) { return candidate.label() == state.label(); });
    if (found == family.states.end())
      throw std::runtime_error("arc " + arc.related_pin + " to " + arc.output + " holds a state its pin does not have");
    out.push_back(static_cast<std::size_t>(found - family.states.begin()));
  }
  return out;
}

std::string state_list(const arcs::Arc &family, const std::vector<std::size_t> &arc_states,
                       const std::vector<std::size_t> &picked) {
  std::string out;
  for (auto state : picked) out += (out.empty() ? "" : ", ") + state_label(family.states.at(arc_states.at(state)));
  return out.empty() ? "none" : out;
}

}  // namespace

std::size_t first_greatest(const std::vector<double> &values) {
  if (values.empty()) throw std::runtime_error("no value to pick the greatest from");
  std::size_t best = 0;
  for (std::size_t i = 1; i < values.size(); ++i)
    if (values[i] > values[best]) best = i;
  return best;
}

void check_plan(const measure::PointValues &line, const std::string &prefix, double ramp, double settle_step,
                double share, double input_share, const std::string &where) {
  auto value_of = [&](const std::string &key) {
    auto found = line.find(prefix + key);
    if (found == line.end()) throw std::runtime_error(where + ": no " + prefix + key);
    return found->second;
  };
  auto expected = plan_edge(ramp, {value_of("_last"), value_of("_edge"), settle_step}, share, input_share);
  std::vector<std::pair<std::string, double>> times = {{"_cap", expected.cap}, {"_stop", expected.stop}};
  if (expected.breakpoints) times.emplace_back("_from", expected.from);
  for (const auto &[key, value] : times) {
    double printed = value_of(key);
    if (std::abs(printed - value) > kPlanAgreement * std::abs(value))
      throw std::runtime_error(where + ": the deck's " + prefix + key + " " + format_number(printed) +
                               " is not the plan's " + format_number(value));
  }

  // a count that the printed digits put at a whole number may round either way
  double count = value_of("_breakpoints");
  bool counted = ramp > kSlowRamp * value_of("_edge");
  if (std::abs(count - expected.breakpoints) > (counted ? 1 : 0))
    throw std::runtime_error(where + ": the deck set " + format_number(count) + " breakpoints, the plan " +
                             std::to_string(expected.breakpoints));
}

std::vector<std::vector<std::size_t>> pack_points(const std::vector<double> &costs, std::size_t slots,
                                                  double least) {
  if (slots == 0) throw std::invalid_argument("packing needs at least one slot");
  if (!(least > 0)) throw std::invalid_argument("packing needs a least cost above zero");
  double total = 0;
  for (double cost : costs) {
    if (!std::isfinite(cost) || cost < 0) throw std::invalid_argument("a deck cost is not finite or below zero");
    total += cost;
  }
  if (costs.empty()) return {};

  auto count = static_cast<std::size_t>(std::floor(total / least));
  count = std::max<std::size_t>(1, std::min({count, slots, costs.size()}));

  std::vector<std::size_t> order(costs.size());
  for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
  std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return costs[a] > costs[b]; });

  std::vector<std::vector<std::size_t>> groups(count);
  std::vector<double> loads(count, 0.0);
  for (auto index : order) {
    auto lightest = static_cast<std::size_t>(std::min_element(loads.begin(), loads.end()) - loads.begin());
    groups[lightest].push_back(index);
    loads[lightest] += costs[index];
  }
  for (auto &group : groups) std::sort(group.begin(), group.end());
  return groups;
}

std::string process_section(const std::string &corner) {
  auto section = corner.substr(0, corner.find('_'));
  if (section != "tt" && section != "ss" && section != "ff" && section != "sf" && section != "fs")
    throw std::runtime_error("corner " + corner + " names no process section");
  return section;
}

double max_capacitance(const table::Table &rise_transition, const table::Table &fall_transition, double limit) {
  const auto &loads = rise_transition.index_2;
  if (loads.empty() || rise_transition.index_1.empty() || fall_transition.index_2 != loads ||
      fall_transition.index_1 != rise_transition.index_1)
    throw std::runtime_error("max_capacitance needs two transition tables on one grid");
  auto row = rise_transition.index_1.size() - 1;
  auto worst = [&](std::size_t column) {
    return std::max(rise_transition.at(row, column), fall_transition.at(row, column));
  };
  if (worst(0) >= limit) return loads.front();
  for (std::size_t column = 1; column < loads.size(); ++column) {
    if (worst(column) >= limit) {
      auto below = worst(column - 1), above = worst(column);
      return loads[column - 1] + (limit - below) / (above - below) * (loads[column] - loads[column - 1]);
    }
  }
  return loads.back();
}

bool fragment_written(const std::string &csv_path) {
  auto path = std::filesystem::path(csv_path);
  auto cell = path.stem().string();
  auto stats_path = (path.parent_path() / (cell + ".stats.json")).string();
  nlohmann::json stats;
  try {
    stats = nlohmann::json::parse(deck::read_text(stats_path));
  } catch (const nlohmann::json::exception &error) {
    throw std::runtime_error(stats_path + ": " + error.what());
  }
  if (!stats.is_object() || !stats.contains("cell") || !stats["cell"].is_string() || !stats.contains("written") ||
      !stats["written"].is_boolean())
    throw std::runtime_error(stats_path + " states no cell or no written flag");
  if (stats["cell"].get<std::string>() != cell)
    throw std::runtime_error(stats_path + " is the record of " + stats["cell"].get<std::string>() + ", not " + cell);
  return stats["written"].get<bool>();
}

std::vector<double> receiver_slews(const std::vector<double> &slews) {
  if (slews.empty() || !(slews.front() > 0)) throw std::runtime_error("a receiver index needs slews above zero");
  std::vector<double> index{slews.front() * kReceiverFirstShare};
  index.insert(index.end(), slews.begin(), slews.end());
  return index;
}

std::string csv_header() { return "record,cell,corner,output,related_pin,name,value,unit,note"; }

namespace {

const table::Grid &twin_grid(const CellSpec &cell, const CornerSetup &setup) {
  auto found = setup.conventions.grids.find(cell.twin);
  if (found == setup.conventions.grids.end())
    throw std::runtime_error("conventions of " + setup.corner + " hold no grid for " + cell.twin);
  return found->second;
}

// the output's enable pins at a level that disables it, the function's inputs at the stated level
std::map<std::string, bool> disabled_state(const CellSpec &cell, const std::string &output, bool data_high) {
  auto off = arcs::parse(cell.three_states.at(output));
  auto data = arcs::pins(arcs::parse(cell.functions.at(output)));
  std::vector<std::string> free;
  for (const auto &input : cell.inputs)
    if (std::find(data.begin(), data.end(), input) == data.end()) free.push_back(input);
  for (std::size_t number = 0; number < (std::size_t{1} << free.size()); ++number) {
    std::map<std::string, bool> values;
    for (const auto &pin : data) values[pin] = data_high;
    for (std::size_t position = 0; position < free.size(); ++position)
      values[free[position]] = (number >> (free.size() - 1 - position)) & 1;
    if (arcs::evaluate(off, values)) return values;
  }
  throw std::runtime_error("cell " + cell.name + ": no input state disables " + output);
}

}  // namespace

OutputCapacitance output_capacitance(const CellSpec &cell, const std::string &output, bool data_high,
                                     const CornerSetup &setup, const pool::Options &options, Counts &counts) {
  if (!cell.three_states.count(output)) throw std::runtime_error("cell " + cell.name + ": " + output + " is not three-state");
  auto subckt = deck::find_subckt(cell.netlist, cell.name);
  arcs::SideState state;
  state.others = disabled_state(cell, output, data_high);
  const auto &grid = twin_grid(cell, setup);
  double slew = grid.slews[grid.slews.size() / 2];

  pool::Job job;
  job.name = job_tag(cell.name + "_" + output + "_outcap_" + (data_high ? "high" : "low"));
  auto fields = deck_fields(setup, cell.name + " " + output + " " + state.label() + " " + setup.corner, cell.netlist,
                            kReltol, state, node(output), connections(cell, subckt), subckt.name);
  fields["points"] = output_capacitance_point(thresholds(setup.conventions), slew, kOutputCapacitanceWindow, setup.vdd);
  job.deck = deck::fill(setup.outcap_template, fields);
  job.expect.points = 1;
  job.expect.keys = {"rise_capacitance", "fall_capacitance", "steps_a", "steps_b"};
  job.expect.positive_keys = {"rise_capacitance", "fall_capacitance"};
  auto results = pool::run({job}, options);
  tally(counts, results.at(0), 1);
  const auto &line = results.at(0).points.at(0);
  return {line.at("rise_capacitance") * 1e12, line.at("fall_capacitance") * 1e12};
}

void check_sag(double volts, double rail, double vdd, double pull_kohm, const std::string &where) {
  double sag = std::abs(volts - rail) / vdd;
  if (!(sag <= kDisableSag))
    throw std::runtime_error(where + ": with the pull of " + format_number(pull_kohm) +
                             " kohm connected, the driven output lies " + format_number(sag * 100) +
                             "% of the supply from its rail, past the " + format_number(kDisableSag * 100) +
                             "% that a disable edge allows");
}

double deck_load(double index, double own_capacitance, const std::string &where) {
  double external = index - own_capacitance;
  if (!(own_capacitance >= 0) || !(external > 0))
    throw std::runtime_error(where + ": the load index " + format_number(index) + " pF leaves no external load over its own " +
                             format_number(own_capacitance) + " pF");
  return external;
}

std::vector<double> external_loads(const std::vector<double> &kit_index, double kit_capacitance, const std::string &where) {
  if (kit_index.empty()) throw std::runtime_error(where + ": the kit's load index is empty");
  if (!(kit_capacitance > 0)) throw std::runtime_error(where + ": the kit's output capacitance must be above zero");
  std::vector<double> out;
  for (double load : kit_index) {
    double external = load - kit_capacitance;
    if (!(external > 0))
      throw std::runtime_error(where + ": the kit's index " + format_number(load) + " pF less its stated " +
                               format_number(kit_capacitance) + " pF leaves no external load");
    out.push_back(external);
  }
  return out;
}

namespace {

// the kit's table of one timing group of a cell, by output, related pin and timing type
table::Table kit_table(const liberty::Group &kit_cell, const std::string &output, const std::string &related_pin,
                       const std::string &type, const std::string &name) {
  auto text = [](const liberty::Group &group, const char *key) {
    auto attribute = group.attribute(key);
    return attribute && !attribute->values.empty() ? attribute->values[0] : std::string();
  };
  if (const auto *pin = kit_cell.group("pin", output))
    for (const auto *timing : pin->groups_of("timing"))
      if (text(*timing, "related_pin") == related_pin && text(*timing, "timing_type") == type)
        if (const auto *table = timing->group(name)) return liberty::read_table(*table);
  throw std::runtime_error("the kit's " + kit_cell.args.at(0) + " has no " + name + " of its " + type + " arc " +
                           related_pin + " to " + output);
}

// a written timing group whose receiver capacitance is measured in its own side state, switching
struct ReceiverArc {
  std::string related_pin, output;
  std::map<std::string, bool> levels;  // the other inputs
  double load = 0;                     // pF, external
  double index_load = 0;               // pF, the load index, which holds a three-state output's own capacitance
  std::size_t output_index = 0, timing_index = 0;
};

}  // namespace

bool output_level(const CellSpec &cell, const std::string &output, const std::map<std::string, bool> &inputs) {
  auto three_state = cell.three_states.find(output);
  if (three_state != cell.three_states.end() && arcs::evaluate(arcs::parse(three_state->second), inputs)) return false;
  return arcs::evaluate(arcs::parse(cell.functions.at(output)), inputs);
}

bool output_switches(const CellSpec &cell, const std::string &output, const std::string &input,
                     std::map<std::string, bool> levels) {
  levels[input] = false;
  bool low = output_level(cell, output, levels);
  levels[input] = true;
  return low != output_level(cell, output, levels);
}

std::optional<std::map<std::string, bool>> holding_state(const CellSpec &cell, const std::string &input) {
  std::vector<std::string> others;
  for (const auto &pin : cell.inputs)
    if (pin != input) others.push_back(pin);
  std::sort(others.begin(), others.end());
  for (unsigned count = 0; count < (1u << others.size()); ++count) {
    std::map<std::string, bool> levels;
    for (std::size_t k = 0; k < others.size(); ++k) levels[others[k]] = (count >> (others.size() - 1 - k)) & 1u;
    bool moves = false;
    for (const auto &[output, function] : cell.functions) moves |= output_switches(cell, output, input, levels);
    if (!moves) return levels;
  }
  return std::nullopt;
}

namespace {

std::string levels_label(const std::map<std::string, bool> &levels) {
  std::string label;
  for (const auto &[pin, high] : levels) label += (label.empty() ? "" : " ") + pin + "=" + (high ? "1" : "0");
  return label.empty() ? "no side input" : label;
}

// One deck for each input and side state, at every slew of the index: the state that holds the outputs for the
// pin-level group, and each written timing group's own state. An input with no holding state takes the state
// of its first timing group at pin level as well, and its rows say so.
void receiver_capacitance(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive,
                          const pool::Options &options, const std::vector<double> &slews,
                          const std::vector<ReceiverArc> &switching, Outcome &outcome,
                          const std::function<void(std::vector<std::string>)> &row) {
  if (cell.functions.empty()) throw std::runtime_error("cell " + cell.name + " has no output");
  auto subckt = deck::find_subckt(cell.netlist, cell.name);
  auto wiring = connections(cell, subckt);
  auto thresholds_now = thresholds(setup.conventions);

  struct Request {
    std::string input, output;
    std::map<std::string, bool> levels;
    double load = 0, index_load = 0;
  };
  std::vector<Request> requests;
  auto request = [&](const Request &wanted) {
    for (std::size_t k = 0; k < requests.size(); ++k)
      if (requests[k].input == wanted.input && requests[k].levels == wanted.levels && requests[k].output == wanted.output &&
          requests[k].load == wanted.load)
        return k;
    requests.push_back(wanted);
    return requests.size() - 1;
  };

  // pin level: the holding state, else the first timing group's
  std::vector<std::pair<std::size_t, std::string>> pin_requests;
  for (const auto &input : cell.inputs) {
    auto first = std::find_if(switching.begin(), switching.end(), [&](const ReceiverArc &arc) { return arc.related_pin == input; });
    if (first == switching.end()) throw std::runtime_error("cell " + cell.name + ": input " + input + " has no written arc");
    auto holding = holding_state(cell, input);
    auto levels = holding ? *holding : first->levels;
    pin_requests.emplace_back(request({input, first->output, levels, first->load, first->index_load}),
                              holding ? "holding" : "switching, no state holds the output");
  }
  std::vector<std::size_t> arc_requests;
  for (const auto &arc : switching) {
    if (!output_switches(cell, arc.output, arc.related_pin, arc.levels))
      throw std::runtime_error("cell " + cell.name + ": the state " + levels_label(arc.levels) + " of " + arc.related_pin +
                               " to " + arc.output + " does not switch the output");
    arc_requests.push_back(request({arc.related_pin, arc.output, arc.levels, arc.load, arc.index_load}));
  }

  std::vector<pool::Job> jobs;
  for (const auto &wanted : requests) {
    auto held = drive;
    std::string pull;
    for (const auto &[output, expression] : cell.three_states) {
      pull += "rpull_" + output + " " + node(output) + " 0 " + format_number(cell.pull_kohm * 1e3) + "\n";
      held.settle_kohm = std::max(held.settle_kohm, cell.pull_kohm);
    }
    arcs::SideState state;
    state.others = wanted.levels;
    Nodes nodes{node(wanted.input), node(wanted.output), true};
    std::string points;
    for (std::size_t k = 0; k < slews.size(); ++k)
      points += receiver_point(static_cast<int>(k), thresholds_now, slews[k], wanted.index_load, held, setup.vdd, nodes);
    pool::Job job;
    job.name = job_tag(cell.name + "_" + wanted.input + "_receiver_" + levels_label(wanted.levels));
    auto fields = deck_fields(setup, cell.name + " " + wanted.input + " " + levels_label(wanted.levels) + " " + setup.corner,
                              cell.netlist, kReltol, state, node(wanted.input), wiring, subckt.name);
    fields["output"] = node(wanted.output);
    fields["load"] = format_number(wanted.load * 1e-12);
    fields["pull"] = pull;
    fields["points"] = points;
    job.deck = deck::fill(setup.receiver_template, fields);
    job.expect.points = static_cast<int>(slews.size());
    job.expect.keys = {"rise_1", "rise_2", "fall_1", "fall_2", "rise_settled", "fall_settled", "end_a", "end_b",
                       "steps_a", "steps_b"};
    job.expect.positive_keys = {"rise_1", "rise_2", "fall_1", "fall_2", "rise_settled", "fall_settled"};
    // a driven three-state output sags toward the pull, as in its disable arcs
    auto levels = wanted.levels;
    double share = cell.three_states.empty() ? kSettledShare : kDisableSag;
    for (auto [key, high] : {std::make_pair("end_a", false), std::make_pair("end_b", true)}) {
      levels[wanted.input] = high;
      double rail = output_level(cell, wanted.output, levels) ? setup.vdd : 0.0;
      job.expect.ranges[key] = {rail - setup.vdd * share, rail + setup.vdd * share};
    }
    jobs.push_back(job);
  }

  auto results = pool::run(jobs, options);
  std::vector<liberty::ReceiverModel> models;
  for (std::size_t j = 0; j < results.size(); ++j) {
    tally(outcome.counts, results[j], static_cast<int>(slews.size()));
    liberty::ReceiverModel model;
    model.slews = slews;
    for (const auto &line : results[j].points) {
      model.rise_1.push_back(line.at("rise_1") * 1e12);
      model.rise_2.push_back(line.at("rise_2") * 1e12);
      model.fall_1.push_back(line.at("fall_1") * 1e12);
      model.fall_2.push_back(line.at("fall_2") * 1e12);
    }
    models.push_back(model);
  }

  auto rows = [&](std::size_t j, const std::string &output, const std::string &group, const std::string &state) {
    const auto &wanted = requests[j];
    for (std::size_t k = 0; k < slews.size(); ++k) {
      const auto &line = results[j].points[k];
      auto note = group + " state " + levels_label(wanted.levels) + " " + state + " slew " + format_number(slews[k]) +
                  " ns load " + format_number(wanted.load) + " pF";
      for (const char *key : {"rise_1", "rise_2", "fall_1", "fall_2", "rise_settled", "fall_settled"}) {
        std::string name(key);
        auto figure = name.find("settled") != std::string::npos
                          ? "settled_" + name.substr(0, 4)
                          : "receiver_capacitance" + name.substr(5) + "_" + name.substr(0, 4);
        row({"receiver", cell.name, output, wanted.input, figure, format_number(line.at(key) * 1e12), "pF", note});
      }
    }
  };
  for (std::size_t p = 0; p < cell.inputs.size(); ++p) {
    auto &input = outcome.model.inputs.at(p);
    if (input.name != cell.inputs[p]) throw std::runtime_error("cell " + cell.name + ": pins out of order");
    input.receiver = models[pin_requests[p].first];
    rows(pin_requests[p].first, "", "pin", pin_requests[p].second);
  }
  for (std::size_t a = 0; a < switching.size(); ++a) {
    const auto &arc = switching[a];
    auto &timing = outcome.model.outputs.at(arc.output_index).timing.at(arc.timing_index);
    timing.receiver = models[arc_requests[a]];
    auto when = timing.when.empty() ? std::string() : " when " + timing.when;
    rows(arc_requests[a], arc.output, timing.timing_type + when, "switching");
  }
}

}  // namespace

Outcome characterise(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive,
                     const pool::Options &options, const CellSpec *twin) {
  Outcome outcome;
  outcome.model.name = cell.name;
  outcome.model.area = cell.area;

  const auto &start = twin_grid(cell, setup);

  auto subckt = deck::find_subckt(cell.netlist, cell.name);
  auto wiring = connections(cell, subckt);
  auto thresholds_now = thresholds(setup.conventions);
  auto row = [&](std::vector<std::string> fields) {
    fields.insert(fields.begin() + 2, setup.corner);
    outcome.csv_rows.push_back(csv_row(fields));
  };

  struct Done {
    std::string related_pin, output;
    table::RefineResult result;
    arcs::SideState slowest;
    arcs::TimingType type;
    double load_offset;
    double first_load;
    std::size_t output_index, timing_index;  // of its timing group in the model
  };
  std::vector<Done> done;
  std::optional<liberty::Group> kit_library;

  for (const auto &[output, function] : cell.functions) {
    liberty::OutputPinModel pin;
    pin.name = output;
    pin.function = function;

    // a three-state output's index is the total net capacitance, its own included
    auto grid = start;
    double offset = 0;
    if (cell.three_states.count(output)) {
      const CellSpec &kit_cell = cell.is_twin ? cell : (twin ? *twin : throw std::runtime_error(
                                                            "cell " + cell.name + " needs its twin for its loads"));
      if (!kit_cell.kit_capacitance.count(output))
        throw std::runtime_error("twin " + kit_cell.name + " has no three-state output " + output);
      auto own = output_capacitance(cell, output, false, setup, options, outcome.counts);
      auto other = output_capacitance(cell, output, true, setup, options, outcome.counts);
      auto external = external_loads(start.loads, kit_cell.kit_capacitance.at(output),
                                     "cell " + cell.name + " output " + output + " at " + setup.corner);
      grid.loads.clear();
      for (double load : external) grid.loads.push_back(load + own.mean());
      offset = own.mean();
      pin.three_state = cell.three_states.at(output);
      pin.rise_capacitance = own.rise;
      pin.fall_capacitance = own.fall;
      auto note = [&](const char *level) {
        return std::string("driver off, function inputs ") + level + ", charge to " +
               format_number(kOutputCapacitanceWindow * 1e9) + " ns after the ramp";
      };
      row({"capacitance", cell.name, output, "", "rise_capacitance", format_number(own.rise), "pF", note("low")});
      row({"capacitance", cell.name, output, "", "fall_capacitance", format_number(own.fall), "pF", note("low")});
      row({"capacitance_spread", cell.name, output, "", "rise_capacitance", format_number(other.rise), "pF", note("high")});
      row({"capacitance_spread", cell.name, output, "", "fall_capacitance", format_number(other.fall), "pF", note("high")});
      std::string loads;
      for (double load : external) loads += (loads.empty() ? "" : " ") + format_number(load);
      row({"load_index", cell.name, output, "", "external_loads", format_number(external.front()), "pF",
           "external loads " + loads + ": the kit's index of " + kit_cell.name + " less the " +
               format_number(kit_cell.kit_capacitance.at(output)) + " pF that it states for " + output +
               "; the index adds the own " + format_number(offset) + " pF"});
    }

    // every state of a pin is run once, for all the written arcs that hold it
    auto families = output_arcs(cell, output);
    std::vector<ArcContext> contexts;
    std::vector<std::vector<table::Grid>> state_grids;
    for (const auto &family : families) {
      contexts.push_back(arc_context(cell, setup, family, drive, options, outcome.counts));
      contexts.back().measured.resize(family.states.size());
      contexts.back().load_offset = offset;
      state_grids.emplace_back(family.states.size(), grid);
      outcome.side_states += static_cast<int>(family.states.size());
    }
    std::vector<bool> checked(families.size(), false);
    auto check_convergence = [&](std::size_t family) {
      if (checked[family]) return;
      checked[family] = true;
      for (const auto &line : convergence(contexts[family], state_grids[family], outcome.convergence_counts))
        outcome.convergence_rows.push_back(line);
    };
    auto family_of = [&](const arcs::Arc &arc) {
      for (std::size_t f = 0; f < families.size(); ++f)
        if (families[f].related_pin == arc.related_pin && families[f].type == arc.type) return f;
      throw std::runtime_error("cell " + cell.name + ": no arc of " + arc.related_pin + " to " + output);
    };

    auto written = cell_arcs(cell, output);
    for (std::size_t a = 0; a < written.size(); ++a) {
      const auto &arc = written[a];
      auto f = family_of(arc);
      auto &context = contexts[f];
      auto indices = family_indices(families[f], arc);
      table::RefineOptions refine_options;
      refine_options.figures = written_figures(arc);
      auto refinement = refine_states(grid, indices.size(), table_measure(context, indices), refine_options);
      const auto &result = refinement.result;
      for (auto state : refinement.refined) {
        auto &grid = state_grids[f][indices[state]];
        if (result.grid.slews.size() * result.grid.loads.size() > grid.slews.size() * grid.loads.size())
          grid = result.grid;
      }
      bool last_of_pin = std::none_of(written.begin() + static_cast<long>(a) + 1, written.end(), [&](const arcs::Arc &later) {
        return later.related_pin == arc.related_pin && later.type == arc.type;
      });
      if (last_of_pin || !result.converged) check_convergence(f);

      auto when = arc.when.empty() ? std::string() : " when " + arc.when;
      if (arc.type != arcs::TimingType::Combinational) when += " " + arcs::liberty_name(arc.type);
      const auto &residual = result.residual;
      row({"refinement", cell.name, output, arc.related_pin, "residual_" + residual.figure,
           format_number(residual.error), "ns",
           "relative " + format_number(residual.relative) + " bound " + format_number(residual.bound) + " at slew " +
               format_number(residual.at.first) + " load " + format_number(residual.at.second) + " simulated " +
               format_number(residual.simulated) + " bilinear " + format_number(residual.bilinear) + when});
      row({"refinement", cell.name, output, arc.related_pin, "grid",
           std::to_string(result.grid.slews.size()) + "x" + std::to_string(result.grid.loads.size()), "",
           "passes " + std::to_string(result.passes) + " points " + std::to_string(result.points_simulated) +
               " side states " + std::to_string(arc.states.size()) + when});
      row({"side_states", cell.name, output, arc.related_pin, "refined", std::to_string(refinement.refined.size()), "",
           "refined " + state_list(families[f], indices, refinement.refined) + "; confirmed " +
               state_list(families[f], indices, refinement.confirmed) + " at " +
               std::to_string(refinement.sampled) + " sampled and " + std::to_string(refinement.confirming) +
               " confirming points; rounds " + std::to_string(refinement.rounds) + when});
      if (refinement.refined.size() > 1) {
        std::vector<StateValues> at_grid;
        std::vector<Point> where;
        for (double slew : result.grid.slews)
          for (double load : result.grid.loads) {
            StateValues values;
            for (auto state : refinement.refined) values.push_back(context.measured[indices[state]].at({slew, load}));
            at_grid.push_back(values);
            where.emplace_back(slew, load);
          }
        auto excess = slew_excess(at_grid, where);
        auto text = [](const char *figure, const SlewExcess &edge) {
          return std::string(figure) + " " + format_number(edge.excess * 1e3) + " ps (" +
                 format_number(edge.relative * 100) + "%) at slew " + format_number(edge.at.first) + " load " +
                 format_number(edge.at.second);
        };
        row({"side_states", cell.name, output, arc.related_pin, "slew_excess",
             format_number(std::max(excess[0].excess, excess[1].excess)), "ns",
             "largest slew over the slowest state's: " + text("rise_transition", excess[0]) + "; " +
                 text("fall_transition", excess[1]) + when});
      }
      if (!result.converged) {
        outcome.written = false;
        outcome.omitted_reason = "arc " + arc.related_pin + " to " + output + when + ": " + residual.figure +
                                 " still misses by " + format_number(residual.error * 1e3) + " ps (" +
                                 format_number(residual.relative * 100) + "%) after " +
                                 std::to_string(result.passes) + " passes";
        return outcome;
      }

      liberty::TimingModel timing;
      timing.related_pin = arc.related_pin;
      timing.timing_sense = arcs::liberty_name(arc.sense);
      timing.timing_type = arcs::liberty_name(arc.type);
      timing.when = arc.when;
      timing.sdf_cond = arc.sdf_cond;
      timing.cell_rise = result.tables[table::CellRise];
      timing.cell_fall = result.tables[table::CellFall];
      timing.rise_transition = result.tables[table::RiseTransition];
      timing.fall_transition = result.tables[table::FallTransition];
      // a twin's disable arc is compared with the kit's, which calibrates the pull
      if (cell.is_twin && arc.type == arcs::TimingType::ThreeStateDisable) {
        if (!kit_library) kit_library = liberty::parse_file(setup.conventions.source);
        auto kit_cell = kit_library->group("cell", cell.name);
        if (!kit_cell) throw std::runtime_error("the kit library holds no " + cell.name);
        auto errors = table_errors(timing.cell_rise, kit_table(*kit_cell, output, arc.related_pin, timing.timing_type, "cell_rise"));
        auto falls = table_errors(timing.cell_fall, kit_table(*kit_cell, output, arc.related_pin, timing.timing_type, "cell_fall"));
        errors.insert(errors.end(), falls.begin(), falls.end());
        row({"kit_median", cell.name, output, arc.related_pin, "three_state_disable", format_number(median(errors)), "",
             "median relative error of " + std::to_string(errors.size()) + " cell_rise and cell_fall entries against the kit's, pull " +
                 format_number(cell.pull_kohm) + " kohm"});
      }
      if (cell.omitted_timing.count(timing.timing_type)) {
        row({"omitted", cell.name, output, arc.related_pin, timing.timing_type, "", "", "left out by the pending list"});
        continue;
      }
      pin.timing.push_back(timing);

      done.push_back({arc.related_pin, output, result, families[f].states[slowest_state(context, indices, grid)],
                      arc.type, offset, grid.loads.front(), outcome.model.outputs.size(), pin.timing.size() - 1});
    }

    // every arc must allow the limit, so the output keeps the smallest; a disable arc has no slew
    double limit = 1e300;
    for (const auto &timing : pin.timing)
      if (timing.timing_type != "three_state_disable")
        limit = std::min(limit, max_capacitance(timing.rise_transition, timing.fall_transition,
                                                setup.conventions.default_max_transition));
    pin.max_capacitance = pin.timing.empty() ? 0 : limit;
    row({"max_capacitance", cell.name, output, "", "max_capacitance", format_number(pin.max_capacitance), "pF",
         "larger output slew at the largest input slew reaches " +
             format_number(setup.conventions.default_max_transition) + " ns"});
    outcome.model.outputs.push_back(pin);
  }

  // a table value that its reference puts past the specification's bound is not written
  auto past = judge_specification(outcome.convergence_rows);
  if (past.count) {
    outcome.written = false;
    outcome.omitted_reason = specification_reason(past);
    return outcome;
  }

  // pin capacitance, at the side state of each pin's slowest arc; a disable arc leaves the output floating
  std::vector<pool::Job> jobs;
  std::vector<std::string> job_pins;
  std::vector<double> job_loads;
  double slew = start.slews[start.slews.size() / 2];
  for (const auto &input : cell.inputs) {
    std::vector<const Done *> arcs_of_pin;
    std::vector<double> delays;
    for (const auto &item : done)
      if (item.related_pin == input && item.type != arcs::TimingType::ThreeStateDisable) {
        arcs_of_pin.push_back(&item);
        delays.push_back(mean_delay(item.result.tables));
      }
    if (arcs_of_pin.empty()) throw std::runtime_error("cell " + cell.name + ": input " + input + " has no arc");
    const Done *slowest = arcs_of_pin[first_greatest(delays)];
    const auto &state = slowest->slowest;
    double load = slowest->first_load - slowest->load_offset;
    Nodes nodes{node(input), node(slowest->output), state.output_follows_input};
    auto fields = deck_fields(setup, cell.name + " " + input + " " + state.label() + " " + setup.corner, cell.netlist,
                              kReltol, state, node(input), wiring, subckt.name);
    fields["output"] = node(slowest->output);
    pool::Job job;
    job.name = job_tag(cell.name + "_" + input + "_pincap");
    job.expect.points = 1;
    job.expect.keys = {"rise_capacitance", "fall_capacitance", "rise_end", "fall_end", "steps_a", "steps_b"};
    job.expect.positive_keys = {"rise_capacitance", "fall_capacitance"};
    if (slowest->type == arcs::TimingType::ThreeStateEnable) {
      // the enable pin moves with the output held low by the pull while it floats, so both ends sit at
      // 0; the output then settles through the pull into the whole index
      auto held = drive;
      held.settle_kohm = std::max(drive.settle_kohm, cell.pull_kohm);
      fields["pull_ohms"] = format_number(cell.pull_kohm * 1e3);
      fields["points"] = "alter cload " + format_number(load * 1e-12) + "\nalter vpull_to dc = 0\nalter @vpull_on[pwl] = [ 0 1 ]\n" +
                         pincap_point(thresholds_now, slew, slowest->first_load, held, setup.vdd, nodes);
      job.deck = deck::fill(setup.tristate_template, fields);
      auto low = settled_ranges(setup.vdd).at("fall_end");
      job.expect.ranges = {{"rise_end", low}, {"fall_end", low}};
    } else {
      fields["load"] = format_number(load * 1e-12);
      fields["points"] = pincap_point(thresholds_now, slew, load, drive, setup.vdd, nodes);
      job.deck = deck::fill(setup.pincap_template, fields);
      job.expect.ranges = settled_ranges(setup.vdd);
    }
    jobs.push_back(job);
    job_pins.push_back(input + " " + state.label() + " output " + slowest->output);
    job_loads.push_back(load);
  }

  auto results = pool::run(jobs, options);
  for (std::size_t j = 0; j < results.size(); ++j) {
    const auto &line = results[j].points.at(0);
    liberty::InputPinModel input;
    input.name = cell.inputs[j];
    input.rise_capacitance = line.at("rise_capacitance") * 1e12;
    input.fall_capacitance = line.at("fall_capacitance") * 1e12;
    outcome.model.inputs.push_back(input);
    tally(outcome.counts, results[j], 1);
    auto note = "state " + job_pins[j] + " slew " + format_number(slew) + " ns load " + format_number(job_loads[j]) + " pF";
    row({"capacitance", cell.name, "", input.name, "rise_capacitance", format_number(input.rise_capacitance), "pF",
         note});
    row({"capacitance", cell.name, "", input.name, "fall_capacitance", format_number(input.fall_capacitance), "pF",
         note});
  }

  // receiver capacitance of the own cells, whose twins in the kit carry none to compare with
  if (!cell.is_twin) {
    std::vector<ReceiverArc> switching;
    for (const auto &item : done) {
      bool three_state = item.type != arcs::TimingType::Combinational;
      switching.push_back({item.related_pin, item.output, three_state ? item.slowest.others_high : item.slowest.others,
                           item.first_load - item.load_offset, item.first_load, item.output_index, item.timing_index});
    }
    receiver_capacitance(cell, setup, drive, options, receiver_slews(start.slews), switching, outcome, row);
  }

  outcome.written = true;
  return outcome;
}

std::array<table::Table, 4> three_state_grid(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive,
                                             const pool::Options &options, const std::string &output,
                                             arcs::TimingType type, Counts &counts) {
  if (!cell.is_twin || !cell.three_states.count(output) || !cell.kit_capacitance.count(output))
    throw std::runtime_error("cell " + cell.name + " is no twin with a three-state output " + output);
  const auto &grid = twin_grid(cell, setup);
  auto own = output_capacitance(cell, output, false, setup, options, counts);
  auto external = external_loads(grid.loads, cell.kit_capacitance.at(output),
                                 "cell " + cell.name + " output " + output + " at " + setup.corner);
  table::Grid index{grid.slews, {}};
  for (double load : external) index.loads.push_back(load + own.mean());

  auto every = output_arcs(cell, output);
  auto arc = std::find_if(every.begin(), every.end(), [&](const arcs::Arc &found) { return found.type == type; });
  if (arc == every.end()) throw std::runtime_error("cell " + cell.name + " has no " + arcs::liberty_name(type) + " arc");
  auto context = arc_context(cell, setup, *arc, drive, options, counts);
  context.load_offset = own.mean();
  std::vector<Point> points;
  for (double slew : index.slews)
    for (double load : index.loads) points.emplace_back(slew, load);
  std::vector<StateRequest> requests;
  for (std::size_t state = 0; state < arc->states.size(); ++state) requests.emplace_back(state, points);
  auto measured = measure(context, requests, 1.0, kReltol, counts, "grid");

  std::array<table::Table, 4> tables;
  for (int figure = 0; figure < 4; ++figure) {
    tables[figure].index_1 = index.slews;
    tables[figure].index_2 = index.loads;
    for (const auto &point : points) {
      std::vector<Values> states;
      for (const auto &values : measured) states.push_back(values.at(point));
      tables[figure].values.push_back(table::largest(states)[figure]);
    }
  }
  return tables;
}

Sample sample(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive, const pool::Options &options,
              const std::string &related_pin, const std::string &output, const std::string &state,
              std::vector<Point> points, bool reference) {
  auto function = cell.functions.find(output);
  if (function == cell.functions.end()) throw std::runtime_error("cell " + cell.name + " has no output " + output);
  if (cell.three_states.count(output))
    throw std::runtime_error("sample serves no three-state output, such as " + output + " of " + cell.name);
  std::optional<arcs::Arc> chosen;
  for (const auto &arc : arcs::find_arcs(output, function->second, cell.inputs))
    if (arc.related_pin == related_pin) chosen = arc;
  if (!chosen) throw std::runtime_error("cell " + cell.name + " has no arc from " + related_pin + " to " + output);
  std::optional<std::size_t> index;
  for (std::size_t k = 0; k < chosen->states.size(); ++k)
    if (chosen->states[k].label() == state) index = k;
  if (!index) throw std::runtime_error("arc " + related_pin + " to " + output + " of " + cell.name +
                                       " has no side state '" + state + "'");

  if (points.empty()) {
    const auto &slews = twin_grid(cell, setup).slews;
    const auto &loads = twin_grid(cell, setup).loads;
    for (double slew : slews)
      for (double load : loads) points.emplace_back(slew, load);
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
      for (std::size_t j = 0; j + 1 < loads.size(); ++j)
        points.emplace_back((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2);
  }
  std::sort(points.begin(), points.end());
  points.erase(std::unique(points.begin(), points.end()), points.end());

  Sample out;
  auto context = arc_context(cell, setup, *chosen, drive, options, out.counts);
  auto values = measure(context, {{*index, points}}, reference ? kReferenceShare : 1.0,
                        reference ? kReferenceReltol : kReltol, out.counts, reference ? "reference" : "edges")[0];
  for (const auto &point : points) out.values.emplace_back(point, values.at(point));
  return out;
}

Sample playback(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive, const pool::Options &options,
                const arcs::Arc &arc, double load_offset, std::vector<Point> points, const PlaybackTemplates &templates) {
  if (arc.states.empty()) throw std::runtime_error("arc " + arc.related_pin + " to " + arc.output + " has no state");
  if (templates.combinational.empty() || templates.three_state.empty())
    throw std::runtime_error("playback needs its deck templates");
  std::sort(points.begin(), points.end());
  points.erase(std::unique(points.begin(), points.end()), points.end());

  // the playback's own templates, so that no point is read from the tables' cache entries
  auto own_setup = setup;
  own_setup.arc_template = templates.combinational;
  own_setup.tristate_template = templates.three_state;
  Sample out;
  auto context = arc_context(cell, own_setup, arc, drive, options, out.counts);
  context.load_offset = load_offset;
  std::vector<StateRequest> requests;
  for (std::size_t state = 0; state < arc.states.size(); ++state) requests.emplace_back(state, points);
  auto measured = measure(context, requests, 1.0, kReltol, out.counts, "playback");
  for (const auto &point : points) {
    std::vector<Values> states;
    for (const auto &values : measured) states.push_back(values.at(point));
    out.values.emplace_back(point, table::largest(states));
  }
  return out;
}

}  // namespace sm::character
