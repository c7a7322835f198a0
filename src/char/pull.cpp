#include "char/pull.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "char/characterise.hpp"
#include "deck/deck.hpp"
#include "table/table.hpp"

namespace sm::character {

namespace {

// (output, related pin, table) -> the disable table
std::map<std::vector<std::string>, table::Table> disable_tables(const liberty::Group &cell) {
  std::map<std::vector<std::string>, table::Table> out;
  for (const auto *pin : cell.groups_of("pin"))
    for (const auto *timing : pin->groups_of("timing")) {
      if (liberty::text_of(*timing, "timing_type") != "three_state_disable") continue;
      for (const char *name : {"cell_rise", "cell_fall"})
        if (const auto *group = timing->group(name))
          out[{pin->args.at(0), liberty::text_of(*timing, "related_pin"), name}] = liberty::read_table(*group);
    }
  return out;
}

bool inside(double value, const std::vector<double> &index) {
  return value >= 0.99 * index.front() && value <= 1.01 * index.back();
}

}  // namespace

std::vector<double> table_errors(const table::Table &own, const table::Table &kit) {
  if (kit.index_1.empty() || kit.index_2.empty()) throw std::runtime_error("the kit's table has an empty index");
  std::vector<double> errors;
  for (std::size_t i = 0; i < own.index_1.size(); ++i)
    for (std::size_t j = 0; j < own.index_2.size(); ++j) {
      double slew = own.index_1[i], load = own.index_2[j];
      if (!inside(slew, kit.index_1) || !inside(load, kit.index_2)) continue;
      double wanted = table::interpolate(kit, slew, load);
      errors.push_back(std::abs(own.at(i, j) - wanted) / std::max(std::abs(wanted), 1e-15));
    }
  return errors;
}

std::vector<double> disable_errors(const liberty::Group &cell, const liberty::Group &kit_cell) {
  auto name = cell.args.empty() ? std::string("a cell") : cell.args[0];
  auto own = disable_tables(cell);
  auto kit = disable_tables(kit_cell);
  if (own.empty()) throw std::runtime_error(name + " has no three_state_disable table");
  std::vector<double> errors;
  for (const auto &[key, table] : own) {
    auto found = kit.find(key);
    if (found == kit.end())
      throw std::runtime_error(name + ": the kit has no " + key[2] + " of the disable arc " + key[1] + " to " + key[0]);
    auto part = table_errors(table, found->second);
    errors.insert(errors.end(), part.begin(), part.end());
  }
  if (errors.empty()) throw std::runtime_error(name + ": no disable entry lies inside the kit's tables");
  return errors;
}

double median(std::vector<double> values) {
  if (values.empty()) throw std::runtime_error("no value to take the median of");
  std::sort(values.begin(), values.end());
  auto middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

PullCandidate choose_pull(const std::vector<PullCandidate> &candidates, const std::vector<std::string> &corners,
                          double bound) {
  if (candidates.empty() || corners.empty()) throw std::runtime_error("no pull candidate or no corner to choose by");
  const PullCandidate *best = nullptr;
  double best_worst = 0;
  std::string refused;
  for (const auto &candidate : candidates) {
    double worst = 0;
    for (const auto &corner : corners) {
      auto found = candidate.medians.find(corner);
      if (found == candidate.medians.end())
        throw std::runtime_error("pull " + deck::format_number(candidate.kohm) + " kohm has no median at " + corner);
      worst = std::max(worst, found->second);
    }
    if (worst > bound) {
      refused += (refused.empty() ? "" : ", ") + deck::format_number(candidate.kohm) + " kohm (" +
                 deck::format_number(worst * 100) + "%)";
      continue;
    }
    if (!best || worst < best_worst || (worst == best_worst && candidate.kohm < best->kohm)) {
      best = &candidate;
      best_worst = worst;
    }
  }
  if (!best)
    throw std::runtime_error("every pull candidate misses the median bound of " + deck::format_number(bound * 100) +
                             "% at some corner: " + refused);
  return *best;
}

PullCandidate least_worst_pull(const std::vector<PullCandidate> &candidates, const std::vector<std::string> &corners) {
  std::vector<PullCandidate> loose = candidates;
  return choose_pull(loose, corners, std::numeric_limits<double>::infinity());
}

namespace {

// one CSV line, with quoted fields
std::vector<std::string> fields_of(const std::string &line) {
  std::vector<std::string> out(1);
  bool quoted = false;
  for (std::size_t i = 0; i < line.size(); ++i) {
    char c = line[i];
    if (quoted) {
      if (c == '"' && i + 1 < line.size() && line[i + 1] == '"') {
        out.back() += '"';
        ++i;
      } else if (c == '"') {
        quoted = false;
      } else {
        out.back() += c;
      }
    } else if (c == '"') {
      quoted = true;
    } else if (c == ',') {
      out.emplace_back();
    } else {
      out.back() += c;
    }
  }
  if (quoted) throw std::runtime_error("an unclosed quote");
  return out;
}

}  // namespace

std::vector<KitMedian> read_kit_medians(const std::string &csv_path) {
  std::istringstream lines(deck::read_text(csv_path));
  std::string line;
  if (!std::getline(lines, line) || line != csv_header())
    throw std::runtime_error(csv_path + " is not a fragment's CSV");
  std::vector<KitMedian> out;
  for (int number = 2; std::getline(lines, line); ++number) {
    if (line.rfind("kit_median,", 0) != 0) continue;
    auto where = csv_path + ":" + std::to_string(number);
    std::vector<std::string> fields;
    try {
      fields = fields_of(line);
    } catch (const std::exception &error) {
      throw std::runtime_error(where + ": " + error.what());
    }
    if (fields.size() != 9) throw std::runtime_error(where + ": the row has " + std::to_string(fields.size()) + " fields");
    KitMedian row{fields[1], fields[2], fields[3], fields[4], 0};
    std::size_t used = 0;
    try {
      row.median = std::stod(fields[6], &used);
    } catch (const std::exception &) {
      used = 0;
    }
    if (used == 0 || used != fields[6].size() || !std::isfinite(row.median) || row.median < 0)
      throw std::runtime_error(where + ": the median '" + fields[6] + "' is not a number");
    out.push_back(row);
  }
  return out;
}

JudgedMedians combine_kit_medians(const std::vector<KitMedian> &fresh,
                                  const std::set<std::pair<std::string, std::string>> &fresh_fragments,
                                  const std::vector<KitMedian> &committed) {
  JudgedMedians out;
  for (const auto &row : fresh) {
    auto key = std::make_pair(row.cell, row.corner);
    if (!fresh_fragments.count(key))
      throw std::runtime_error(row.cell + " at " + row.corner + ": a fresh median outside the fragments given");
    out.medians.push_back(row);
    out.fresh.insert(key);
  }
  for (const auto &row : committed) {
    auto key = std::make_pair(row.cell, row.corner);
    if (fresh_fragments.count(key)) continue;
    out.medians.push_back(row);
    out.committed.insert(key);
  }
  return out;
}

std::vector<std::string> pull_failures(const std::vector<KitMedian> &medians,
                                       const std::map<std::pair<std::string, std::string>, std::string> &listed,
                                       double bound) {
  std::vector<std::string> out;
  std::map<std::pair<std::string, std::string>, bool> missed;
  for (const auto &row : medians) {
    auto key = std::make_pair(row.cell, row.corner);
    bool misses = row.median > bound;
    missed[key] = missed[key] || misses;
    if (misses && !listed.count(key))
      out.push_back(row.cell + " at " + row.corner + ": the disable arc " + row.related_pin + " to " + row.output +
                    " is " + deck::format_number(row.median * 100) + "% from the kit's at the median, against " +
                    deck::format_number(bound * 100) + "%, and no row lists it");
  }
  for (const auto &[key, reason] : listed) {
    auto found = missed.find(key);
    if (found == missed.end())
      out.push_back(key.first + " at " + key.second + " is listed, but no disable arc of it was compared with the kit's");
    else if (!found->second)
      out.push_back(key.first + " at " + key.second + " is listed, but its disable arcs are within the bound: remove the row");
  }
  return out;
}

}  // namespace sm::character
