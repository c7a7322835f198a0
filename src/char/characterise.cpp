#include "char/characterise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>

#include <nlohmann/json.hpp>

#include "arcs/arcs.hpp"
#include "char/stimulus.hpp"
#include "deck/deck.hpp"

namespace sm::character {

using deck::format_number;
using table::Point;
using table::Values;

namespace {

constexpr std::size_t kBlockPoints = 12;
constexpr double kSettledShare = 0.01;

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
  std::map<Point, std::vector<Values>> by_state;
  int batch = 0;
};

// the output must sit within 1% of its rail at the end of each segment, checked before the cache keeps it
std::map<std::string, std::pair<double, double>> settled(double vdd) {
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

std::map<Point, Values> evaluate(ArcContext &context, const std::vector<Point> &wanted) {
  auto points = wanted;
  std::sort(points.begin(), points.end());
  const auto &setup = *context.setup;
  const auto &arc = *context.arc;
  ++context.batch;

  std::vector<pool::Job> jobs;
  std::vector<std::pair<std::size_t, std::vector<Point>>> plan;  // state, block points
  for (std::size_t state = 0; state < arc.states.size(); ++state) {
    for (std::size_t first = 0; first < points.size(); first += kBlockPoints) {
      std::vector<Point> block(points.begin() + first,
                               points.begin() + std::min(points.size(), first + kBlockPoints));
      std::string body;
      double cost = 0;
      for (std::size_t k = 0; k < block.size(); ++k) {
        auto [slew, load] = block[k];
        auto edges = plan_edges(context.thresholds, slew, load, context.drive);
        body += arc_point({static_cast<int>(k), slew, load}, edges, context.thresholds, setup.vdd,
                          node(arc.related_pin), node(arc.output), arc.states[state].output_follows_input);
        cost += edges.stop / edges.max_step;
      }
      auto title = context.cell->name + " " + arc.related_pin + " to " + arc.output + " " +
                   (arc.states[state].label().empty() ? std::string("no side inputs") : arc.states[state].label()) +
                   " " + setup.corner;
      pool::Job job;
      job.name = job_tag(context.cell->name + "_" + arc.related_pin + "_" + arc.output + "_s" +
                         std::to_string(state) + "_p" + std::to_string(context.batch) + "_b" +
                         std::to_string(first / kBlockPoints));
      job.deck = deck::fill(setup.arc_template, {{"title", title},
                                                 {"models", setup.models},
                                                 {"netlist", context.cell->netlist},
                                                 {"temp", format_number(setup.temperature)},
                                                 {"vdd", format_number(setup.vdd)},
                                                 {"side_sources", side_sources(arc.states[state], setup.vdd)},
                                                 {"pin", node(arc.related_pin)},
                                                 {"connections", context.connections},
                                                 {"subckt", context.subckt},
                                                 {"output", node(arc.output)},
                                                 {"points", body}});
      job.expect.points = static_cast<int>(block.size());
      job.expect.keys = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_end", "fall_end"};
      job.expect.positive_keys = {"rise_transition", "fall_transition"};
      job.expect.ranges = settled(setup.vdd);
      job.cost = cost;
      jobs.push_back(job);
      plan.emplace_back(state, block);
    }
  }

  auto results = pool::run(jobs, *context.options);

  for (std::size_t j = 0; j < results.size(); ++j) {
    auto &[state, block] = plan[j];
    context.counts->decks += 1;
    context.counts->points += static_cast<int>(block.size());
    context.counts->cached_decks += results[j].cached ? 1 : 0;
    context.counts->ngspice_cpu_seconds += results[j].ngspice_cpu_seconds;
    for (std::size_t k = 0; k < block.size(); ++k) {
      auto &states = context.by_state[block[k]];
      states.resize(arc.states.size());
      states[state] = point_values(results[j].points[k], context.thresholds.derate);
    }
  }

  std::map<Point, Values> out;
  for (const auto &point : points) out[point] = table::slowest(context.by_state.at(point));
  return out;
}

double mean_delay(const std::array<table::Table, 4> &tables) {
  double sum = 0;
  const auto &rise = tables[table::CellRise].values, &fall = tables[table::CellFall].values;
  for (std::size_t i = 0; i < rise.size(); ++i) sum += std::max(rise[i], fall[i]);
  return rise.empty() ? 0 : sum / static_cast<double>(rise.size());
}

std::size_t slowest_state(const ArcContext &context, const table::Grid &grid) {
  std::vector<double> sums(context.arc->states.size(), 0.0);
  for (std::size_t state = 0; state < sums.size(); ++state)
    for (double slew : grid.slews)
      for (double load : grid.loads) {
        const auto &values = context.by_state.at({slew, load}).at(state);
        sums[state] += std::max(values[table::CellRise], values[table::CellFall]);
      }
  return first_greatest(sums);
}

}  // namespace

std::size_t first_greatest(const std::vector<double> &values) {
  if (values.empty()) throw std::runtime_error("no value to pick the greatest from");
  std::size_t best = 0;
  for (std::size_t i = 1; i < values.size(); ++i)
    if (values[i] > values[best]) best = i;
  return best;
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

std::string csv_header() { return "record,cell,corner,output,related_pin,name,value,unit,note"; }

Outcome characterise(const CellSpec &cell, const CornerSetup &setup, const DriveBounds &drive,
                     const pool::Options &options) {
  Outcome outcome;
  outcome.model.name = cell.name;
  outcome.model.area = cell.area;

  auto grid_found = setup.conventions.grids.find(cell.twin);
  if (grid_found == setup.conventions.grids.end())
    throw std::runtime_error("conventions of " + setup.corner + " hold no grid for " + cell.twin);
  const auto &start = grid_found->second;

  auto subckt = deck::find_subckt(cell.netlist, cell.name);
  auto wiring = connections(cell, subckt);
  auto thresholds_now = thresholds(setup.conventions);
  auto row = [&](std::vector<std::string> fields) {
    fields.insert(fields.begin() + 2, setup.corner);
    outcome.csv_rows.push_back(csv_row(fields));
  };

  struct Done {
    arcs::Arc arc;
    table::RefineResult result;
    std::size_t slowest = 0;
  };
  std::vector<Done> done;

  for (const auto &[output, function] : cell.functions) {
    liberty::OutputPinModel pin;
    pin.name = output;
    pin.function = function;
    for (const auto &arc : arcs::find_arcs(output, function, cell.inputs)) {
      ArcContext context;
      context.cell = &cell;
      context.setup = &setup;
      context.arc = &arc;
      context.connections = wiring;
      context.subckt = subckt.name;
      context.thresholds = thresholds_now;
      context.drive = drive;
      context.options = &options;
      context.counts = &outcome.counts;

      auto result = table::refine(start, [&](const std::vector<Point> &points) { return evaluate(context, points); });
      const auto &residual = result.residual;
      row({"refinement", cell.name, output, arc.related_pin, "residual_" + residual.figure,
           format_number(residual.error), "ns",
           "relative " + format_number(residual.relative) + " bound " + format_number(residual.bound) + " at slew " +
               format_number(residual.at.first) + " load " + format_number(residual.at.second) + " simulated " +
               format_number(residual.simulated) + " bilinear " + format_number(residual.bilinear)});
      row({"refinement", cell.name, output, arc.related_pin, "grid",
           std::to_string(result.grid.slews.size()) + "x" + std::to_string(result.grid.loads.size()), "",
           "passes " + std::to_string(result.passes) + " points " + std::to_string(result.points_simulated) +
               " side states " + std::to_string(arc.states.size())});
      if (!result.converged) {
        outcome.written = false;
        outcome.omitted_reason = "arc " + arc.related_pin + " to " + output + ": " + residual.figure +
                                 " still misses by " + format_number(residual.error * 1e3) + " ps (" +
                                 format_number(residual.relative * 100) + "%) after " +
                                 std::to_string(result.passes) + " passes";
        return outcome;
      }

      liberty::TimingModel timing;
      timing.related_pin = arc.related_pin;
      timing.timing_sense = arcs::liberty_name(arc.sense);
      timing.cell_rise = result.tables[table::CellRise];
      timing.cell_fall = result.tables[table::CellFall];
      timing.rise_transition = result.tables[table::RiseTransition];
      timing.fall_transition = result.tables[table::FallTransition];
      pin.timing.push_back(timing);

      done.push_back({arc, result, slowest_state(context, result.grid)});
    }
    // every arc must allow the limit, so the output keeps the smallest
    double limit = 1e300;
    for (const auto &timing : pin.timing)
      limit = std::min(limit, max_capacitance(timing.rise_transition, timing.fall_transition,
                                              setup.conventions.default_max_transition));
    pin.max_capacitance = pin.timing.empty() ? 0 : limit;
    row({"max_capacitance", cell.name, output, "", "max_capacitance", format_number(pin.max_capacitance), "pF",
         "larger output slew at the largest input slew reaches " +
             format_number(setup.conventions.default_max_transition) + " ns"});
    outcome.model.outputs.push_back(pin);
  }

  // pin capacitance, at the side state of each pin's slowest arc
  std::vector<pool::Job> jobs;
  std::vector<std::string> job_pins;
  double slew = start.slews[start.slews.size() / 2];
  double load = start.loads.front();
  for (const auto &input : cell.inputs) {
    std::vector<const Done *> arcs_of_pin;
    std::vector<double> delays;
    for (const auto &item : done)
      if (item.arc.related_pin == input) {
        arcs_of_pin.push_back(&item);
        delays.push_back(mean_delay(item.result.tables));
      }
    if (arcs_of_pin.empty()) throw std::runtime_error("cell " + cell.name + ": input " + input + " has no arc");
    const Done *slowest = arcs_of_pin[first_greatest(delays)];
    const auto &state = slowest->arc.states[slowest->slowest];
    auto edges = plan_edges(thresholds_now, slew, load, drive);
    pool::Job job;
    job.name = job_tag(cell.name + "_" + input + "_pincap");
    job.deck = deck::fill(setup.pincap_template,
                          {{"title", cell.name + " " + input + " " + state.label() + " " + setup.corner},
                           {"models", setup.models},
                           {"netlist", cell.netlist},
                           {"temp", format_number(setup.temperature)},
                           {"vdd", format_number(setup.vdd)},
                           {"side_sources", side_sources(state, setup.vdd)},
                           {"pin", node(input)},
                           {"connections", wiring},
                           {"subckt", subckt.name},
                           {"output", node(slowest->arc.output)},
                           {"load", format_number(load * 1e-12)},
                           {"points", pincap_point(edges, setup.vdd, node(input), node(slowest->arc.output),
                                                   state.output_follows_input)}});
    job.expect.points = 1;
    job.expect.keys = {"rise_capacitance", "fall_capacitance", "rise_end", "fall_end"};
    job.expect.positive_keys = {"rise_capacitance", "fall_capacitance"};
    job.expect.ranges = settled(setup.vdd);
    job.cost = edges.stop / edges.max_step;
    jobs.push_back(job);
    job_pins.push_back(input + " " + state.label() + " output " + slowest->arc.output);
  }

  auto results = pool::run(jobs, options);
  for (std::size_t j = 0; j < results.size(); ++j) {
    const auto &line = results[j].points.at(0);
    liberty::InputPinModel input;
    input.name = cell.inputs[j];
    input.rise_capacitance = line.at("rise_capacitance") * 1e12;
    input.fall_capacitance = line.at("fall_capacitance") * 1e12;
    outcome.model.inputs.push_back(input);
    outcome.counts.decks += 1;
    outcome.counts.points += 1;
    outcome.counts.cached_decks += results[j].cached ? 1 : 0;
    outcome.counts.ngspice_cpu_seconds += results[j].ngspice_cpu_seconds;
    auto note = "state " + job_pins[j] + " slew " + format_number(slew) + " ns load " + format_number(load) + " pF";
    row({"capacitance", cell.name, "", input.name, "rise_capacitance", format_number(input.rise_capacitance), "pF",
         note});
    row({"capacitance", cell.name, "", input.name, "fall_capacitance", format_number(input.fall_capacitance), "pF",
         note});
  }

  outcome.written = true;
  return outcome;
}

}  // namespace sm::character
