#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>

#include <CLI/CLI.hpp>
#include <nlohmann/json.hpp>

#include "char/characterise.hpp"
#include "char/convergence.hpp"
#include "char/library.hpp"
#include "char/pull.hpp"
#include "check/tristate_check.hpp"
#include "deck/deck.hpp"
#include "liberty/liberty.hpp"
#include "pool/pool.hpp"
#include "models/models.hpp"
#include "models/playback.hpp"
#include "release/provenance.hpp"

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

json read_json(const std::string &path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  return json::parse(file);
}

int conventions(const std::string &kit, const std::string &corner, const std::string &library_path,
                const std::string &out) {
  auto library = sm::character::read_library(library_path);
  auto kit_path = sm::liberty::kit_liberty_path(kit, corner, sm::deck::pdk_root());
  auto kit_library = sm::liberty::parse_file(kit_path);
  auto conventions = sm::liberty::read_conventions(kit_library, kit, corner, library.twins);
  json document;
  document["conventions"] = sm::liberty::to_json(conventions);
  document["twins"] = sm::character::twin_descriptions(kit_path, library.twins);
  sm::deck::write_text(out, document.dump(1) + "\n");
  return 0;
}

sm::character::CornerSetup corner_setup(const std::string &corner, const json &document,
                                        const std::string &conventions_path, const std::string &decks) {
  sm::character::CornerSetup setup;
  setup.corner = corner;
  setup.section = sm::character::process_section(corner);
  setup.conventions = sm::liberty::conventions_from_json(document.at("conventions"));
  if (setup.conventions.corner != corner)
    throw std::runtime_error(conventions_path + " holds corner " + setup.conventions.corner + ", not " + corner);
  setup.vdd = setup.conventions.oc_voltage;
  setup.temperature = setup.conventions.oc_temperature;
  setup.models = sm::deck::model_lines(sm::deck::pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice", setup.section);
  setup.arc_template = sm::deck::read_text(decks + "/arc.sp");
  setup.pincap_template = sm::deck::read_text(decks + "/pincap.sp");
  setup.tristate_template = sm::deck::read_text(decks + "/tristate.sp");
  setup.outcap_template = sm::deck::read_text(decks + "/outcap.sp");
  setup.receiver_template = sm::deck::read_text(decks + "/receiver.sp");
  return setup;
}

std::string kit_spiceinit() { return sm::deck::pdk_root() + "/sky130A/libs.tech/ngspice/spinit"; }

int run(const std::string &corner, const std::string &cell_name, const std::string &conventions_path,
        const std::string &library_path, const std::string &decks, const std::string &frag_dir,
        const sm::pool::Options &options, const std::string &pending) {
  auto library = sm::character::read_library(library_path);
  auto document = read_json(conventions_path);
  auto cell = sm::character::find_cell(library, document.at("twins"), cell_name);
  auto setup = corner_setup(corner, document, conventions_path, decks);
  if (!pending.empty() && sm::character::listed_rows(pending, "omitted:three_state_disable:").count({cell_name, corner}))
    cell.omitted_timing.insert("three_state_disable");

  // an own three-state cell takes its loads from its twin
  std::optional<sm::character::CellSpec> twin;
  if (!cell.is_twin && !cell.three_states.empty()) twin = sm::character::find_cell(library, document.at("twins"), cell.twin);
  auto outcome = sm::character::characterise(cell, setup, {cell.settle_ns, cell.settle_kohm, cell.edge_kohm, cell.edge_gain},
                                             options, twin ? &*twin : nullptr);

  fs::path folder = frag_dir;
  std::string csv = sm::character::csv_header() + "\n";
  for (const auto &row : outcome.csv_rows) csv += row + "\n";
  auto lib_path = folder / (cell_name + ".lib");
  if (outcome.written) {
    csv += "result," + cell_name + "," + corner + ",,,written,1,,\n";
    sm::deck::write_text(lib_path.string(), sm::liberty::write_cell(outcome.model, setup.conventions));
  } else {
    csv += "result," + cell_name + "," + corner + ",,,omitted,0,,\"" + outcome.omitted_reason + "\"\n";
    fs::remove(lib_path);
  }
  json stats = {{"cell", cell_name},
                {"corner", corner},
                {"library", cell.library},
                {"written", outcome.written},
                {"side_states", outcome.side_states},
                {"decks", outcome.counts.decks},
                {"points", outcome.counts.points},
                {"cached_decks", outcome.counts.cached_decks},
                {"steps", outcome.counts.steps},
                {"ngspice_cpu_seconds", outcome.counts.ngspice_cpu_seconds},
                {"convergence_decks", outcome.convergence_counts.decks},
                {"convergence_cached_decks", outcome.convergence_counts.cached_decks},
                {"convergence_points", outcome.convergence_counts.points},
                {"convergence_cpu_seconds", outcome.convergence_counts.ngspice_cpu_seconds}};
  sm::deck::write_text((folder / (cell_name + ".stats.json")).string(), stats.dump() + "\n");
  sm::deck::write_text((folder / (cell_name + ".csv")).string(), csv);
  std::string convergence = sm::character::convergence_header() + "\n";
  for (const auto &line : outcome.convergence_rows) convergence += sm::character::convergence_line(line) + "\n";
  sm::deck::write_text((folder / (cell_name + ".convergence.csv")).string(), convergence);

  std::cout << "smchar: " << cell_name << " at " << corner << ": " << (outcome.written ? "written" : "left out")
            << ", " << outcome.counts.decks << " decks (" << outcome.counts.cached_decks << " cached), "
            << outcome.counts.points << " points, ngspice " << outcome.counts.ngspice_cpu_seconds << " s CPU\n";
  if (!outcome.written) std::cout << "smchar: " << cell_name << " at " << corner << ": " << outcome.omitted_reason << "\n";
  return 0;
}

// cell and corner of a fragment's file, from build/frag/CORNER/CELL.csv or CELL.convergence.csv
std::pair<std::string, std::string> fragment_key(const std::string &file, const std::string &suffix) {
  auto name = fs::path(file).filename().string();
  auto corner = fs::path(file).parent_path().filename().string();
  if (name.size() <= suffix.size() || name.compare(name.size() - suffix.size(), suffix.size(), suffix) != 0 ||
      corner.empty())
    throw std::runtime_error(file + " is not named CORNER/CELL" + suffix);
  return {name.substr(0, name.size() - suffix.size()), corner};
}

int convergence(const std::vector<std::string> &files, const std::string &pending, const std::string &committed_path) {
  if (files.empty()) throw std::runtime_error("convergence needs the files of every cell and corner");
  std::vector<sm::character::ConvergenceRow> fresh;
  std::map<std::pair<std::string, std::string>, bool> fresh_written;
  const std::string suffix = ".convergence.csv";
  for (const auto &file : files) {
    auto key = fragment_key(file, suffix);
    auto part = sm::character::read_convergence(file);
    fresh_written[key] = sm::character::fragment_written(file.substr(0, file.size() - suffix.size()) + ".csv");
    for (const auto &row : part)
      if (std::make_pair(row.cell, row.corner) != key)
        throw std::runtime_error(file + " holds a row of " + row.cell + " at " + row.corner);
    fresh.insert(fresh.end(), part.begin(), part.end());
  }
  sm::character::CommittedConvergence committed;
  if (!committed_path.empty()) committed = sm::character::read_committed_convergence(committed_path);
  auto judged = sm::character::combine_convergence(fresh, fresh_written, committed);
  const auto &rows = judged.rows;
  const auto &written = judged.written;
  std::cout << "convergence: ran " << judged.fresh_rows << " values of " << judged.fresh.size()
            << " cells and corners in this build";
  if (!committed_path.empty())
    std::cout << ", read " << judged.committed_rows << " values of " << judged.committed.size()
              << " cells and corners from " << committed_path;
  std::cout << "\n";

  int misses = 0, values = 0;
  auto listed = pending.empty() ? std::map<std::pair<std::string, std::string>, std::string>{}
                                : sm::character::listed_convergence_misses(pending);
  auto verdicts = sm::character::judge_convergence(rows);
  for (auto &[key, verdict] : verdicts) verdict.written = written.at(key);
  std::cout << std::setprecision(4);
  for (const auto &[key, verdict] : verdicts) {
    const auto &worst = verdict.worst;
    std::cout << "convergence: " << key.first << " at " << key.second << (judged.committed.count(key) ? " (read)" : " (run)")
              << ": " << verdict.rows << " values, worst "
              << worst.figure << " of " << worst.related_pin << " to " << worst.output << " ("
              << (worst.state.empty() ? "no side inputs" : worst.state) << ") at slew " << worst.slew << " ns load "
              << worst.load << " pF: " << worst.value * 1e3 << " ps against " << worst.reference * 1e3
              << " ps, " << verdict.worst_ratio * 100 << "% of the bound of "
              << sm::character::convergence_bound(worst.reference) * 1e3 << " ps";
    if (verdict.misses) std::cout << ", " << verdict.misses << " values past the bound";
    if (verdict.past_specification)
      std::cout << ", " << verdict.past_specification << " past the specification's bound"
                << (verdict.written ? "" : ", the cell is left out");
    if (verdict.misses && listed.count(key)) std::cout << ", a listed miss in " << pending << ": " << listed.at(key);
    std::cout << "\n";
    misses += verdict.misses;
    values += verdict.rows;
  }
  std::cout << "convergence: " << values << " values, " << misses << " past the bound\n";
  auto failures = sm::character::convergence_failures(verdicts, listed);
  for (const auto &failure : failures) std::cerr << "convergence: " << failure << "\n";
  return failures.empty() ? 0 : 1;
}

int sample(const std::string &corner, const std::string &cell_name, const std::string &conventions_path,
           const std::string &library_path, const std::string &decks, const std::string &pin,
           const std::string &output, const std::string &state, const std::vector<std::string> &point_texts,
           bool reference, const sm::pool::Options &options) {
  auto library = sm::character::read_library(library_path);
  auto document = read_json(conventions_path);
  auto cell = sm::character::find_cell(library, document.at("twins"), cell_name);
  auto setup = corner_setup(corner, document, conventions_path, decks);

  std::vector<sm::table::Point> points;
  for (const auto &text : point_texts) {
    auto colon = text.find(':');
    std::size_t used_slew = 0, used_load = 0;
    if (colon == std::string::npos) throw std::runtime_error("point '" + text + "' is not SLEW:LOAD");
    double slew = std::stod(text.substr(0, colon), &used_slew);
    double load = std::stod(text.substr(colon + 1), &used_load);
    if (used_slew != colon || used_load != text.size() - colon - 1)
      throw std::runtime_error("point '" + text + "' is not SLEW:LOAD");
    points.emplace_back(slew, load);
  }

  auto result = sm::character::sample(cell, setup, {cell.settle_ns, cell.settle_kohm, cell.edge_kohm, cell.edge_gain}, options, pin,
                                      output, state, points, reference);
  std::cout << "slew_ns,load_pf,cell_rise_ns,cell_fall_ns,rise_transition_ns,fall_transition_ns\n";
  std::cout << std::setprecision(9);
  for (const auto &[point, values] : result.values)
    std::cout << point.first << "," << point.second << "," << values[0] << "," << values[1] << "," << values[2]
              << "," << values[3] << "\n";
  const auto &counts = result.counts;
  std::cout << std::setprecision(6) << "sample: " << cell_name << " " << pin << " to " << output << " ("
            << (state.empty() ? "no side inputs" : state) << ") at " << corner << ": " << counts.points << " points, "
            << counts.decks << " decks (" << counts.cached_decks << " cached), " << counts.steps << " steps, ngspice "
            << counts.ngspice_cpu_seconds << " s CPU\n";
  return 0;
}

// the twin's disable tables on its kit grid for each candidate pull, against the kit's
int pull_sweep(const std::string &corner, const std::string &cell_name, const std::string &conventions_path,
               const std::string &library_path, const std::string &decks, const std::vector<double> &candidates,
               const sm::pool::Options &options) {
  auto library = sm::character::read_library(library_path);
  auto document = read_json(conventions_path);
  auto cell = sm::character::find_cell(library, document.at("twins"), cell_name);
  auto setup = corner_setup(corner, document, conventions_path, decks);
  if (cell.three_states.size() != 1) throw std::runtime_error(cell_name + " has no single three-state output");
  auto output = cell.three_states.begin()->first;
  auto kit = sm::liberty::parse_file(setup.conventions.source);
  auto kit_cell = kit.group("cell", cell_name);
  if (!kit_cell) throw std::runtime_error("the kit library holds no " + cell_name);

  std::map<std::string, sm::table::Table> wanted;
  for (const auto *pin : kit_cell->groups_of("pin"))
    for (const auto *timing : pin->groups_of("timing")) {
      auto type = timing->attribute("timing_type");
      if (!type || type->values.empty() || type->values[0] != "three_state_disable") continue;
      for (const char *name : {"cell_rise", "cell_fall"})
        if (const auto *group = timing->group(name)) wanted[name] = sm::liberty::read_table(*group);
    }
  if (wanted.size() != 2) throw std::runtime_error("the kit's " + cell_name + " has no disable cell_rise and cell_fall");

  std::cout << "pull_kohm,corner,median_pct,entries,cell_rise_median_pct,cell_fall_median_pct,ngspice_cpu_s\n";
  for (double kohm : candidates) {
    cell.pull_kohm = kohm;
    sm::character::Counts counts;
    std::array<sm::table::Table, 4> tables;
    try {
      tables = sm::character::three_state_grid(cell, setup, {cell.settle_ns, cell.settle_kohm, cell.edge_kohm, cell.edge_gain},
                                               options, output, sm::arcs::TimingType::ThreeStateDisable, counts);
    } catch (const std::runtime_error &error) {
      // a pull that pulls the driven level past the guard measures nothing of the cell
      if (std::string(error.what()).find("that a disable edge allows") == std::string::npos) throw;
      std::cout << sm::deck::format_number(kohm) << "," << corner << ",inf,0,inf,inf,0\n";
      std::cerr << "pull-sweep: " << error.what() << "\n";
      continue;
    }
    auto rise = sm::character::table_errors(tables[sm::table::CellRise], wanted.at("cell_rise"));
    auto fall = sm::character::table_errors(tables[sm::table::CellFall], wanted.at("cell_fall"));
    auto every = rise;
    every.insert(every.end(), fall.begin(), fall.end());
    std::cout << sm::deck::format_number(kohm) << "," << corner << "," << sm::character::median(every) * 100 << ","
              << every.size() << "," << sm::character::median(rise) * 100 << "," << sm::character::median(fall) * 100
              << "," << counts.ngspice_cpu_seconds << "\n";
  }
  return 0;
}

// the twins' disable arcs against the kit's, from their fragments; fails on an unlisted miss
int pull_check(const std::vector<std::string> &files, const std::string &pending, double bound,
               const std::string &committed_path) {
  if (files.empty()) throw std::runtime_error("pull-check needs the fragments of the twins with a three-state output");
  std::vector<sm::character::KitMedian> fresh;
  std::set<std::pair<std::string, std::string>> fragments;
  for (const auto &file : files) {
    fragments.insert(fragment_key(file, ".csv"));
    auto part = sm::character::read_kit_medians(file);
    fresh.insert(fresh.end(), part.begin(), part.end());
  }
  std::vector<sm::character::KitMedian> committed;
  if (!committed_path.empty()) committed = sm::character::read_kit_medians(committed_path);
  auto judged = sm::character::combine_kit_medians(fresh, fragments, committed);
  const auto &medians = judged.medians;
  if (medians.empty()) throw std::runtime_error("no fragment or committed row holds a kit_median row of a disable arc");
  std::cout << "pull-check: ran " << judged.fresh.size() << " cells and corners with a disable arc in this build";
  if (!committed_path.empty())
    std::cout << ", read " << judged.committed.size() << " from " << committed_path;
  std::cout << "\n";
  auto listed = sm::character::listed_rows(pending, "omitted:three_state_disable:");
  for (const auto &row : medians) {
    auto key = std::make_pair(row.cell, row.corner);
    std::cout << "pull-check: " << row.cell << " at " << row.corner << (judged.committed.count(key) ? " (read)" : " (run)")
              << ": disable " << row.related_pin << " to "
              << row.output << " median " << row.median * 100 << "% against " << bound * 100 << "%";
    if (listed.count(key)) std::cout << ", left out and listed in " << pending << ": " << listed.at(key);
    std::cout << "\n";
  }
  auto failures = sm::character::pull_failures(medians, listed, bound);
  for (const auto &failure : failures) std::cerr << "pull-check: " << failure << "\n";
  return failures.empty() ? 0 : 1;
}

// the candidates of pull-sweep tables: the chosen one, or the least worst when every one is refused
int pull_choose(const std::vector<std::string> &files, double bound) {
  std::map<double, sm::character::PullCandidate> by_value;
  std::set<std::string> corners;
  for (const auto &file : files) {
    std::istringstream lines(sm::deck::read_text(file));
    std::string line;
    if (!std::getline(lines, line) || line.rfind("pull_kohm,corner,median_pct,", 0) != 0)
      throw std::runtime_error(file + " is not a pull-sweep table");
    for (int number = 2; std::getline(lines, line); ++number) {
      std::istringstream fields(line);
      std::string kohm, corner, median;
      std::getline(fields, kohm, ',');
      std::getline(fields, corner, ',');
      std::getline(fields, median, ',');
      std::size_t used_kohm = 0, used_median = 0;
      double value = 0, percent = 0;
      try {
        value = std::stod(kohm, &used_kohm);
        percent = std::stod(median, &used_median);
      } catch (const std::exception &) {
      }
      if (corner.empty() || used_kohm != kohm.size() || used_median != median.size() || used_kohm == 0 || used_median == 0)
        throw std::runtime_error(file + ":" + std::to_string(number) + ": a garbled row");
      by_value[value].kohm = value;
      by_value[value].medians[corner] = percent / 100;
      corners.insert(corner);
    }
  }
  std::vector<sm::character::PullCandidate> candidates;
  for (const auto &[value, candidate] : by_value) candidates.push_back(candidate);
  std::vector<std::string> corner_list(corners.begin(), corners.end());
  try {
    auto chosen = sm::character::choose_pull(candidates, corner_list, bound);
    std::cout << "pull-choose: " << chosen.kohm << " kohm is chosen\n";
  } catch (const std::runtime_error &error) {
    auto least = sm::character::least_worst_pull(candidates, corner_list);
    double worst = 0;
    for (const auto &[corner, median] : least.medians) worst = std::max(worst, median);
    std::cout << "pull-choose: " << error.what() << "\npull-choose: the least worst is " << least.kohm << " kohm, "
              << worst * 100 << "% at its worst corner\n";
  }
  return 0;
}

// the library description's names as make variables, so that a cell is entered in one place
int cells(const std::string &library_path) {
  auto library = sm::character::read_library(library_path);
  std::string own, twins;
  for (const auto &cell : library.own) own += " " + cell.name;
  for (const auto &twin : library.twins) twins += " " + twin;
  std::cout << "OWN_LIBRARY := " << library.own_library << "\nTWIN_LIBRARY := " << library.twin_library
            << "\nOWN_CELLS :=" << own << "\nTWIN_CELLS :=" << twins << "\n";
  for (const auto &[corner, names] : library.sample) {
    std::string own_sample, twin_sample;
    for (const auto &name : names)
      for (const auto &cell : library.own)
        if (cell.name == name) {
          own_sample += " " + cell.name;
          twin_sample += " " + cell.twin;
        }
    std::cout << "SAMPLE_OWN_" << corner << " :=" << own_sample << "\nSAMPLE_TWIN_" << corner << " :=" << twin_sample
              << "\n";
  }
  return 0;
}

// a library from its cells' fragments; with a committed library, each cell that no fragment holds is
// taken from it as it stands
int merge(const std::string &conventions_path, const std::string &library_name, const std::string &out,
          const std::vector<std::string> &fragments, const std::string &library_path, const std::string &committed_path,
          const std::string &pending) {
  auto document = read_json(conventions_path);
  auto conventions = sm::liberty::conventions_from_json(document.at("conventions"));
  auto library = sm::character::read_library(library_path);
  std::vector<sm::liberty::FreshCell> fresh;
  for (const auto &fragment : fragments) {
    auto key = fragment_key(fragment, ".csv");
    if (key.second != conventions.corner)
      throw std::runtime_error(fragment + " is not a fragment of corner " + conventions.corner);
    sm::liberty::FreshCell cell{key.first, sm::character::fragment_written(fragment), ""};
    if (cell.written) cell.text = sm::deck::read_text(fs::path(fragment).replace_extension(".lib").string());
    else std::cout << "smchar: merge leaves out the cell of " << fragment << "\n";
    fresh.push_back(cell);
  }

  std::vector<std::string> texts;
  if (committed_path.empty()) {
    for (const auto &cell : fresh)
      if (cell.written) texts.push_back(cell.text);
  } else {
    std::vector<std::string> cells;
    if (library_name == library.own_library + "__" + conventions.corner)
      for (const auto &cell : library.own) cells.push_back(cell.name);
    else if (library_name == library.twin_library + "__" + conventions.corner)
      cells = library.twins;
    else
      throw std::runtime_error(library_name + " is neither " + library.own_library + " nor " + library.twin_library +
                               " at " + conventions.corner);
    std::set<std::string> listed;
    for (const auto &cell : cells)
      if (sm::character::listed_left_out(pending, cell, conventions.corner)) listed.insert(cell);
    auto plan = sm::liberty::plan_merge(cells, fresh, sm::deck::read_text(committed_path), committed_path, listed);
    std::cout << "smchar: " << library_name << ": " << plan.fresh.size() << " cells from this build, "
              << plan.committed.size() << " from " << committed_path << ", " << plan.left_out.size() << " left out\n";
    texts = plan.texts;
  }

  // a library whose cells were all left out is not written, so sign-off sees no such file
  if (texts.empty()) {
    fs::remove(out);
    std::cout << "smchar: " << library_name << " is not written, because every cell of it was left out\n";
    return 0;
  }
  double pull_kohm = 0;
  for (const auto &cell : library.own) pull_kohm = std::max(pull_kohm, cell.pull_kohm);
  sm::deck::write_text(out, sm::liberty::merge_library(library_name, conventions, texts, pull_kohm));
  return 0;
}

// the release's committed rows: every convergence row with its cell's written flag, every kit_median row,
// and every refinement residual, whose centre the playback takes
int report(const std::vector<std::string> &fragments, const std::string &convergence_out, const std::string &median_out,
           const std::string &refinement_out) {
  if (fragments.empty()) throw std::runtime_error("report needs the fragments of every cell and corner");
  std::string convergence = sm::character::committed_convergence_header() + "\n";
  std::string medians = sm::character::csv_header() + "\n";
  std::string refinement = sm::character::csv_header() + "\n";
  for (const auto &fragment : fragments) {
    fragment_key(fragment, ".csv");
    bool written = sm::character::fragment_written(fragment);
    auto stem = fragment.substr(0, fragment.size() - 4);
    for (const auto &row : sm::character::read_convergence(stem + ".convergence.csv"))
      convergence += sm::character::committed_convergence_line(row, written) + "\n";
    sm::character::read_kit_medians(fragment);
    std::istringstream lines(sm::deck::read_text(fragment));
    for (std::string line; std::getline(lines, line);)
      if (line.rfind("kit_median,", 0) == 0) medians += line + "\n";
      else if (line.rfind("refinement,", 0) == 0 && line.find(",residual_") != std::string::npos) refinement += line + "\n";
  }
  sm::deck::write_text(convergence_out, convergence);
  sm::deck::write_text(median_out, medians);
  sm::deck::write_text(refinement_out, refinement);
  return 0;
}

// the release's provenance, written or checked against the inputs as they are now
int provenance(const std::string &write_path, const std::string &check_path, sm::release::ProvenanceSetup setup,
               const std::string &ngspice) {
  setup.project_root = fs::current_path().string();
  setup.pdk_root = sm::deck::pdk_root();
  setup.ngspice_version = sm::pool::ngspice_version(ngspice);
  setup.kit_init = kit_spiceinit();
  setup.combined_models = setup.pdk_root + "/sky130A/libs.tech/combined/sky130.lib.spice";
  auto rows = sm::release::compute_provenance(setup);
  if (!write_path.empty()) {
    sm::deck::write_text(write_path, sm::release::provenance_csv(rows));
    std::cout << "provenance: " << rows.size() << " inputs written to " << write_path << "\n";
    return 0;
  }
  auto committed = sm::release::read_provenance(check_path);
  auto failures = sm::release::provenance_failures(committed, rows);
  std::cout << "provenance: " << rows.size() << " inputs recomputed against the " << committed.size() << " of "
            << check_path << ", " << failures.size() << " differ\n";
  for (const auto &failure : failures) std::cerr << "provenance: " << failure << "\n";
  if (!failures.empty()) std::cerr << "provenance: the committed release is older than its inputs; run make release\n";
  return failures.empty() ? 0 : 1;
}

// every combinational arc of one cell's written library played back at its four points
int playback(const std::string &corner, const std::string &cell_name, const std::string &conventions_path,
             const std::string &library_path, const std::string &decks, const std::vector<std::string> &liberty_paths,
             const std::vector<std::string> &refinement_paths, const std::string &out, const sm::pool::Options &options) {
  auto library = sm::character::read_library(library_path);
  auto document = read_json(conventions_path);
  auto cell = sm::character::find_cell(library, document.at("twins"), cell_name);
  auto setup = corner_setup(corner, document, conventions_path, decks);
  sm::character::PlaybackTemplates templates{sm::deck::read_text(decks + "/playback.sp"),
                                             sm::deck::read_text(decks + "/playback_tristate.sp")};
  auto residuals = sm::models::read_residuals(refinement_paths);

  std::optional<sm::liberty::Group> written;
  for (const auto &path : liberty_paths) {
    auto parsed = sm::liberty::parse_file(path);
    if (const auto *group = parsed.group("cell", cell_name)) written = *group;
  }
  std::string csv = sm::models::playback_header() + "\n";
  if (!written) {
    sm::deck::write_text(out, csv);
    std::cout << "playback: " << cell_name << " at " << corner << " is not in the libraries given, so nothing is played back\n";
    return 0;
  }

  auto text = [](const sm::liberty::Group &group, const std::string &key, const std::string &otherwise) {
    auto attribute = group.attribute(key);
    return attribute && !attribute->values.empty() ? attribute->values[0] : otherwise;
  };
  sm::character::Counts counts;
  int arcs_run = 0, points = 0;
  for (const auto *pin : written->groups_of("pin")) {
    if (text(*pin, "direction", "") != "output") continue;
    const auto &output = pin->args.at(0);
    double offset = pin->attribute("three_state") ? std::stod(text(*pin, "capacitance", "nan")) : 0.0;
    if (!std::isfinite(offset)) throw std::runtime_error(cell_name + " " + output + " is three-state without a capacitance");
    auto arcs = sm::character::cell_arcs(cell, output);
    for (const auto *timing : pin->groups_of("timing")) {
      auto related = text(*timing, "related_pin", "");
      auto type = text(*timing, "timing_type", "combinational");
      auto when = text(*timing, "when", "");
      auto sense = text(*timing, "timing_sense", "");
      const sm::arcs::Arc *arc = nullptr;
      for (const auto &candidate : arcs)
        if (candidate.related_pin == related && sm::arcs::liberty_name(candidate.type) == type &&
            candidate.when == when && sm::arcs::liberty_name(candidate.sense) == sense)
          arc = &candidate;
      auto where = cell_name + " " + related + " to " + output + (when.empty() ? "" : " when " + when) + " at " + corner;
      if (!arc) throw std::runtime_error(where + ": the library's timing group matches no arc of the cell");
      const auto *rise = timing->group("cell_rise");
      if (!rise) throw std::runtime_error(where + ": no cell_rise table");
      auto table = sm::liberty::read_table(*rise);
      auto residual = residuals.find({cell_name, corner, output, related, type});
      if (residual == residuals.end()) throw std::runtime_error(where + ": no refinement residual in the files given");

      auto chosen = sm::models::playback_points({table.index_1, table.index_2}, residual->second);
      std::vector<sm::table::Point> at;
      for (const auto &point : chosen) at.push_back(point.at);
      auto result = sm::character::playback(cell, setup, {cell.settle_ns, cell.settle_kohm, cell.edge_kohm, cell.edge_gain},
                                            options, *arc, offset, at, templates);
      for (const auto &point : chosen) {
        sm::models::PlaybackRow row{cell_name, corner, output, related, type, sense, when, point.kind, point.at.first, point.at.second};
        bool found = false;
        for (const auto &[simulated, values] : result.values)
          if (simulated == point.at) {
            row.values = values;
            found = true;
          }
        if (!found) throw std::runtime_error(where + ": no value at a playback point");
        csv += sm::models::playback_line(row) + "\n";
      }
      counts.decks += result.counts.decks;
      counts.cached_decks += result.counts.cached_decks;
      counts.ngspice_cpu_seconds += result.counts.ngspice_cpu_seconds;
      ++arcs_run;
      points += static_cast<int>(chosen.size());
    }
  }
  sm::deck::write_text(out, csv);
  std::cout << "playback: " << cell_name << " at " << corner << ": " << arcs_run << " arcs, " << points << " points, "
            << counts.decks << " decks (" << counts.cached_decks
            << " cached), ngspice " << counts.ngspice_cpu_seconds << " s CPU\n";
  return 0;
}

// the compact models of every written library, their errors at the grid points that the whole-range fits
// did not use, and at the playback points against ngspice
int models(const std::vector<std::string> &liberty_paths, const std::vector<std::string> &playback_paths,
           const std::string &out_dir) {
  if (liberty_paths.empty()) throw std::runtime_error("models needs the written libraries");
  static const char *kModels[] = {"two_point", "two_point_pair", "four_point", "four_point_cell"};
  static const char *kFigures[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  fs::create_directories(out_dir);

  // fits of every library, and the whole-range errors by corner
  std::map<std::string, std::vector<sm::models::ArcTable>> by_corner;
  std::map<std::string, std::vector<sm::models::ErrorRow>> grid_rows;
  for (const auto &path : liberty_paths) {
    auto name = fs::path(path).stem().string();
    auto split = name.find("__");
    if (split == std::string::npos) throw std::runtime_error(path + " is not named LIBRARY__CORNER.lib");
    auto corner = name.substr(split + 2);
    auto arcs = sm::models::fit_library(sm::liberty::parse_file(path));
    sm::deck::write_text((fs::path(out_dir) / (name + ".csv")).string(), sm::models::coefficients_csv(arcs));
    auto rows = sm::models::error_rows(arcs);
    auto &corner_rows = grid_rows[corner];
    corner_rows.insert(corner_rows.end(), rows.begin(), rows.end());
    auto &corner_arcs = by_corner[corner];
    corner_arcs.insert(corner_arcs.end(), arcs.begin(), arcs.end());
  }

  // every model at every playback point
  std::map<std::string, std::vector<sm::models::ErrorRow>> playback_rows;
  std::string detail = "cell,corner,output,related_pin,timing_type,timing_sense,when,kind,slew,load,figure,simulated";
  for (const char *model : kModels) detail += std::string(",") + model;
  detail += "\n";
  for (const auto &path : playback_paths)
    for (const auto &row : sm::models::read_playback(path)) {
      for (int figure = 0; figure < 4; ++figure) {
        const sm::models::ArcTable *found = nullptr;
        for (const auto &arc : by_corner[row.corner])
          if (arc.cell == row.cell && arc.output == row.output && arc.related_pin == row.related_pin &&
              arc.timing_type == row.timing_type && arc.timing_sense == row.timing_sense && arc.when == row.when &&
              arc.figure == kFigures[figure]) {
            if (found)
              throw std::runtime_error(row.cell + " " + row.related_pin + " to " + row.output + " " + kFigures[figure] +
                                       " at " + row.corner + " is given twice in the libraries");
            found = &arc;
          }
        // a disable arc's transitions are scalar in the library and hold no model
        if (!found) {
          if (row.timing_type == "three_state_disable" && figure >= 2) continue;
          throw std::runtime_error(path + ": " + row.cell + " " + row.related_pin + " to " + row.output + " " +
                                   kFigures[figure] + " at " + row.corner + " is in no library given");
        }
        detail += row.cell + "," + row.corner + "," + row.output + "," + row.related_pin + "," + row.timing_type + "," +
                  row.timing_sense + "," + row.when + "," + row.kind + "," + sm::deck::format_number(row.slew) + "," +
                  sm::deck::format_number(row.load) + "," + kFigures[figure] + "," +
                  sm::deck::format_number(row.values[figure]);
        for (const char *model : kModels) {
          double predicted = sm::models::predict(found->fits, model, row.slew, row.load);
          playback_rows[row.corner].push_back({found->arc_class(), model, predicted, row.values[figure]});
          detail += "," + sm::deck::format_number(predicted);
        }
        detail += "\n";
      }
    }
  sm::deck::write_text((fs::path(out_dir) / "playback.csv").string(), detail);

  // summaries
  std::string summary = "corner,points,arc_class,model,count,median_pct,worst_pct,worst_ps\n";
  std::cout << std::setprecision(4);
  auto report = [&](const std::string &corner, const std::string &points, const std::vector<sm::models::ErrorRow> &rows) {
    for (const auto &line : sm::models::summarise(rows)) {
      summary += corner + "," + points + "," + line.arc_class + "," + line.model + "," + std::to_string(line.count) + "," +
                 sm::deck::format_number(line.median * 100) + "," + sm::deck::format_number(line.worst * 100) + "," +
                 sm::deck::format_number(line.worst_ns * 1e3) + "\n";
      std::cout << "models: " << corner << " " << points << " " << line.arc_class << " " << line.model << ": "
                << line.count << " values, median " << line.median * 100 << "%, worst " << line.worst * 100 << "% and "
                << line.worst_ns * 1e3 << " ps\n";
    }
  };
  for (const auto &[corner, rows] : grid_rows) report(corner, "grid", rows);
  for (const auto &[corner, rows] : playback_rows) report(corner, "playback", rows);
  sm::deck::write_text((fs::path(out_dir) / "summary.csv").string(), summary);
  return 0;
}

int tristate_check(const std::string &library_path, const std::string &conventions_path,
                   const std::vector<std::string> &liberty_paths, const std::string &out, const std::string &decks,
                   const sm::pool::Options &options, const std::string &pending) {
  if (liberty_paths.empty()) throw std::runtime_error("tristate-check needs at least one --liberty");
  auto sources = sm::check::read_check_library(library_path);
  auto document = read_json(conventions_path);
  auto corner = sm::check::corner_setup(sm::liberty::conventions_from_json(document.at("conventions")),
                                        sm::deck::pdk_root());
  auto deck_template = sm::deck::read_text(decks + "/tristate_check.sp");

  std::vector<sm::check::CheckRow> rows;
  std::vector<std::string> failures;
  int outputs = 0, decks_run = 0, cached = 0;
  double cpu = 0;
  for (const auto &path : liberty_paths) {
    sm::liberty::Group library;
    try {
      library = sm::liberty::parse_file(path);
    } catch (const std::exception &error) {
      failures.push_back(path + ": " + error.what());
      continue;
    }
    std::set<std::string> omitted;
    if (!pending.empty())
      for (const auto &[key, reason] : sm::character::listed_rows(pending, "omitted:three_state_disable:"))
        if (key.second == corner.corner) {
          omitted.insert(key.first);
          std::cout << "tristate-check: " << key.first << " at " << key.second << ": the disable arcs are left out, " << reason << "\n";
        }
    auto reading = sm::check::read_outputs(library, corner.corner, sources, omitted);
    failures.insert(failures.end(), reading.failures.begin(), reading.failures.end());
    if (reading.outputs.empty() && reading.failures.empty())
      std::cout << "tristate-check: " << path << " holds no three-state output\n";
    for (const auto &output : reading.outputs) {
      ++outputs;
      auto outcome = sm::check::check_output(output, corner, deck_template, sources.pull_kohm, options);
      rows.insert(rows.end(), outcome.rows.begin(), outcome.rows.end());
      failures.insert(failures.end(), outcome.failures.begin(), outcome.failures.end());
      decks_run += outcome.decks;
      cached += outcome.cached_decks;
      cpu += outcome.ngspice_cpu_seconds;
      std::cout << "tristate-check: " << output.cell.name << " " << output.cell.output << " at " << corner.corner
                << ": " << outcome.rows.size() << " values, " << outcome.decks << " decks (" << outcome.cached_decks
                << " cached), ngspice " << outcome.ngspice_cpu_seconds << " s CPU\n";
    }
  }
  if (outputs == 0) failures.push_back("no three-state output in the libraries given at " + corner.corner);

  std::string csv = sm::check::csv_header() + "\n";
  for (const auto &row : rows) csv += sm::check::csv_line(row) + "\n";
  sm::deck::write_text(out, csv);

  int misses = 0;
  std::cout << std::setprecision(4);
  for (const auto &[key, verdict] : sm::check::judge(rows)) {
    const auto &worst = verdict.worst;
    std::cout << "tristate-check: " << std::get<0>(key) << " at " << std::get<1>(key) << " " << std::get<2>(key)
              << ": " << verdict.rows << " values, worst " << worst.table << " at slew " << worst.slew
              << " ns index " << worst.index << " pF: table " << worst.table_value * 1e3 << " ps, simulated "
              << worst.simulated * 1e3 << " ps, error " << worst.error * 1e3 << " ps, " << worst.ratio() * 100
              << "% of the bound of " << worst.bound * 1e3 << " ps";
    if (verdict.misses) std::cout << ", " << verdict.misses << " values past the bound";
    std::cout << "\n";
    misses += verdict.misses;
    for (const auto &row : rows)
      if (row.past() && row.cell == std::get<0>(key) && row.corner == std::get<1>(key) && row.arc == std::get<2>(key))
        failures.push_back(row.cell + " at " + row.corner + " arc " + row.arc + " table " + row.table + " at slew " +
                           sm::deck::format_number(row.slew) + " ns index " + sm::deck::format_number(row.index) +
                           " pF: simulated " + sm::deck::format_number(row.simulated * 1e3) + " ps, table " +
                           sm::deck::format_number(row.table_value * 1e3) + " ps, past the bound of " +
                           sm::deck::format_number(row.bound * 1e3) + " ps");
  }
  std::cout << "tristate-check: " << corner.corner << ", pull " << sources.pull_kohm << " kOhm: " << rows.size()
            << " values, " << misses << " past the bound, " << decks_run << " decks (" << cached
            << " cached), ngspice " << cpu << " s CPU, " << failures.size() << " failures\n";
  for (const auto &failure : failures) std::cerr << "tristate-check: " << failure << "\n";
  return failures.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char **argv) {
  CLI::App app{"smchar: characterise cells with ngspice and write Liberty"};
  app.require_subcommand(1);

  std::string kit = "sky130hd", corner, library = "cells/library.toml", out;
  auto *conventions_command = app.add_subcommand("conventions", "read a corner's conventions and grids from the kit");
  conventions_command->add_option("--kit", kit);
  conventions_command->add_option("--corner", corner)->required();
  conventions_command->add_option("--library", library);
  conventions_command->add_option("--out", out)->required();

  std::string cell, conventions_path, decks = "decks", frag_dir, launcher;
  sm::pool::Options options;
  auto *run_command = app.add_subcommand("run", "characterise one cell at one corner");
  run_command->add_option("--corner", corner)->required();
  run_command->add_option("--cell", cell)->required();
  run_command->add_option("--conventions", conventions_path)->required();
  run_command->add_option("--library", library);
  run_command->add_option("--decks", decks);
  run_command->add_option("--frag-dir", frag_dir)->required();
  run_command->add_option("--jobs", options.jobs, "ngspice runs at once outside make (0: cores)");
  run_command->add_option("--cache", options.cache_dir);
  run_command->add_option("--run-root", options.run_root);
  run_command->add_option("--ngspice", options.ngspice);
  run_command->add_option("--launcher", launcher, "prefix for each ngspice run, such as 'srun -n1 -c1'");
  std::string run_pending;
  run_command->add_option("--pending", run_pending, "a list whose rows omitted:three_state_disable:CELL/CORNER leave those arcs out");
  std::string spiceinit;
  run_command->add_option("--spiceinit", spiceinit, "ngspice init for every run folder (default: the kit's spinit)");

  std::string pin, output, state;
  std::vector<std::string> point_texts;
  bool reference = false;
  auto *sample_command = app.add_subcommand("sample", "one side state of one arc at given points, or on the twin grid");
  sample_command->add_option("--corner", corner)->required();
  sample_command->add_option("--cell", cell)->required();
  sample_command->add_option("--conventions", conventions_path)->required();
  sample_command->add_option("--library", library);
  sample_command->add_option("--decks", decks);
  sample_command->add_option("--pin", pin)->required();
  sample_command->add_option("--output", output)->required();
  sample_command->add_option("--state", state, "side state as its label reads, such as 'A=1'; empty for an arc without side inputs");
  sample_command->add_option("--point", point_texts, "SLEW:LOAD in ns and pF; none: the twin grid and its centres");
  sample_command->add_flag("--reference", reference, "the convergence reference's settings");
  sample_command->add_option("--jobs", options.jobs);
  sample_command->add_option("--cache", options.cache_dir);
  sample_command->add_option("--run-root", options.run_root);
  sample_command->add_option("--spiceinit", spiceinit);

  std::vector<std::string> convergence_files;
  auto *convergence_command =
      app.add_subcommand("convergence", "judge the reference runs of every cell and corner; fails on a miss");
  convergence_command->add_option("files", convergence_files, "the cells' CELL.convergence.csv files")->required();
  std::string pending, committed;
  convergence_command->add_option("--committed", committed, "report/convergence.csv of the release, for the cells not given");
  convergence_command->add_option("--pending", pending,
                                  "a list whose rows miss:convergence:CELL/CORNER make that cell and corner's misses listed");

  std::vector<double> candidates;
  auto *sweep_command = app.add_subcommand("pull-sweep", "a twin's disable tables on its kit grid for each pull, against the kit's");
  sweep_command->add_option("--corner", corner)->required();
  sweep_command->add_option("--cell", cell)->required();
  sweep_command->add_option("--conventions", conventions_path)->required();
  sweep_command->add_option("--library", library);
  sweep_command->add_option("--decks", decks);
  sweep_command->add_option("--pull", candidates, "a candidate pull in kOhm")->required();
  sweep_command->add_option("--jobs", options.jobs);
  sweep_command->add_option("--cache", options.cache_dir);
  sweep_command->add_option("--run-root", options.run_root);

  std::vector<std::string> pull_files;
  double pull_bound = 0.25;
  auto *pull_command = app.add_subcommand("pull-check", "the twins' disable arcs against the kit's; fails on an unlisted miss");
  pull_command->add_option("files", pull_files, "the fragments' CSV files")->required();
  pull_command->add_option("--pending", pending)->required();
  pull_command->add_option("--bound", pull_bound, "largest median error, a fraction");
  pull_command->add_option("--committed", committed, "report/kit_median.csv of the release, for the cells not given");

  std::vector<std::string> sweep_tables;
  auto *choose_command = app.add_subcommand("pull-choose", "pick the pull from pull-sweep tables of every corner");
  choose_command->add_option("tables", sweep_tables)->required();
  choose_command->add_option("--bound", pull_bound);

  auto *cells_command = app.add_subcommand("cells", "the libraries and cells of the library description, as make variables");
  cells_command->add_option("--library", library);

  std::string library_name;
  std::vector<std::string> fragments;
  auto *merge_command = app.add_subcommand("merge", "merge cell fragments under a corner's header");
  merge_command->add_option("--conventions", conventions_path)->required();
  merge_command->add_option("--library-name", library_name)->required();
  merge_command->add_option("--out", out)->required();
  merge_command->add_option("--library", library);
  merge_command->add_option("fragments", fragments, "the cells' CSV files");
  merge_command->add_option("--committed", committed, "the release's library, whose groups serve the cells not given");
  merge_command->add_option("--pending", pending, "a list whose rows NAME:liberty:CELL/CORNER/present leave cells out");

  std::string convergence_out, median_out, refinement_out;
  auto *report_command = app.add_subcommand("report", "the release's convergence and kit_median rows from every fragment");
  report_command->add_option("fragments", fragments, "the cells' CSV files")->required();
  report_command->add_option("--convergence", convergence_out)->required();
  report_command->add_option("--kit-median", median_out)->required();
  report_command->add_option("--refinement", refinement_out)->required();

  sm::release::ProvenanceSetup provenance_setup;
  std::string provenance_write, provenance_check;
  auto *provenance_command =
      app.add_subcommand("provenance", "the SHA-256 of every input of the release's characterisation, written or checked");
  auto *write_option = provenance_command->add_option("--write", provenance_write, "write lib/provenance.csv");
  provenance_command->add_option("--check", provenance_check, "check a committed provenance file")->excludes(write_option);
  provenance_command->add_option("--library", provenance_setup.library_path)->required();
  provenance_command->add_option("--corner", provenance_setup.corners)->required();
  provenance_command->add_option("--conventions-dir", provenance_setup.conventions_dir)->required();
  provenance_command->add_option("--deck", provenance_setup.deck_templates)->required();
  provenance_command->add_option("--source", provenance_setup.sources, "a folder or file of the characteriser")->required();
  provenance_command->add_option("--lib-dir", provenance_setup.lib_dir)->required();
  provenance_command->add_option("--convergence", provenance_setup.convergence_report)->required();
  provenance_command->add_option("--kit-median", provenance_setup.kit_median_report)->required();
  provenance_command->add_option("--refinement", provenance_setup.refinement_report)->required();
  provenance_command->add_option("--ngspice", options.ngspice);

  std::vector<std::string> liberty_paths, refinement_paths;
  auto *playback_command =
      app.add_subcommand("playback", "one cell's written arcs in ngspice at four points that no fit used");
  playback_command->add_option("--corner", corner)->required();
  playback_command->add_option("--cell", cell)->required();
  playback_command->add_option("--conventions", conventions_path)->required();
  playback_command->add_option("--library", library);
  playback_command->add_option("--decks", decks);
  playback_command->add_option("--liberty", liberty_paths, "a written library of the corner")->required();
  playback_command->add_option("--refinement", refinement_paths,
                               "refinement rows, of report/refinement.csv or a fragment; later files replace earlier rows")->required();
  playback_command->add_option("--out", out)->required();
  playback_command->add_option("--jobs", options.jobs);
  playback_command->add_option("--cache", options.cache_dir);
  playback_command->add_option("--run-root", options.run_root);
  playback_command->add_option("--spiceinit", spiceinit);

  std::vector<std::string> playback_paths;
  std::string out_dir;
  auto *models_command = app.add_subcommand("models", "two-point and four-point models of written libraries, and their errors");
  models_command->add_option("--liberty", liberty_paths, "a written library")->required();
  models_command->add_option("--playback", playback_paths, "a cell's playback file");
  models_command->add_option("--out-dir", out_dir)->required();

  auto *tristate_command = app.add_subcommand(
      "tristate-check", "simulate the tables of every three-state output of written libraries at unseen points");
  tristate_command->add_option("--library", library);
  tristate_command->add_option("--conventions", conventions_path)->required();
  tristate_command->add_option("--liberty", liberty_paths, "a written library of the conventions' corner")->required();
  tristate_command->add_option("--out", out)->required();
  tristate_command->add_option("--decks", decks);
  tristate_command->add_option("--jobs", options.jobs);
  tristate_command->add_option("--cache", options.cache_dir);
  tristate_command->add_option("--run-root", options.run_root);
  tristate_command->add_option("--ngspice", options.ngspice);
  tristate_command->add_option("--spiceinit", spiceinit);
  std::string tristate_pending;
  tristate_command->add_option("--pending", tristate_pending,
                               "a list whose rows omitted:three_state_disable:CELL/CORNER leave those disable arcs out");

  CLI11_PARSE(app, argc, argv);

  try {
    if (*conventions_command) return conventions(kit, corner, library, out);
    if (*run_command || *sample_command || *sweep_command || *tristate_command || *playback_command)
      options.spiceinit = spiceinit.empty() ? kit_spiceinit() : spiceinit;
    if (*run_command) {
      std::istringstream words(launcher);
      for (std::string word; words >> word;) options.launcher.push_back(word);
      return run(corner, cell, conventions_path, library, decks, frag_dir, options, run_pending);
    }
    if (*sample_command)
      return sample(corner, cell, conventions_path, library, decks, pin, output, state, point_texts, reference,
                    options);
    if (*convergence_command) return convergence(convergence_files, pending, committed);
    if (*choose_command) return pull_choose(sweep_tables, pull_bound);
    if (*pull_command) return pull_check(pull_files, pending, pull_bound, committed);
    if (*sweep_command) return pull_sweep(corner, cell, conventions_path, library, decks, candidates, options);
    if (*cells_command) return cells(library);
    if (*merge_command) return merge(conventions_path, library_name, out, fragments, library, committed, pending);
    if (*report_command) return report(fragments, convergence_out, median_out, refinement_out);
    if (*provenance_command) {
      if (provenance_write.empty() == provenance_check.empty())
        throw std::runtime_error("provenance needs --write or --check");
      return provenance(provenance_write, provenance_check, provenance_setup, options.ngspice);
    }
    if (*models_command) return models(liberty_paths, playback_paths, out_dir);
    if (*playback_command)
      return playback(corner, cell, conventions_path, library, decks, liberty_paths, refinement_paths, out, options);
    if (*tristate_command) return tristate_check(library, conventions_path, liberty_paths, out, decks, options, tristate_pending);
  } catch (const sm::pool::JobFailed &error) {
    std::cerr << "smchar: deck " << error.deck << " failed: " << error.why << "\n";
    return 1;
  } catch (const std::exception &error) {
    std::cerr << "smchar: " << error.what() << "\n";
    return 1;
  }
  return 1;
}
