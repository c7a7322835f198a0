#include "char/convergence.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>

#include "deck/deck.hpp"

namespace sm::character {

using deck::format_number;
using table::Point;

namespace {

constexpr double kRelativeBound = 0.005;
constexpr double kAbsoluteBound = 0.0002;  // ns
constexpr double kSpecificationRelative = 0.05;
constexpr double kSpecificationAbsolute = 0.002;  // ns
constexpr std::size_t kFields = 10;

// index of the interior point whose slew is nearest the figure, skipping one index
std::size_t nearest(const std::vector<Point> &interior, const std::vector<table::Values> &values, int figure,
                    double span, std::size_t skip) {
  std::size_t best = interior.size();
  double best_distance = std::numeric_limits<double>::infinity();
  for (std::size_t k = 0; k < interior.size(); ++k) {
    if (k == skip) continue;
    double transition = values[k][figure];
    if (!(transition > 0) || !std::isfinite(transition))
      throw ConvergenceError("transition at an interior point is not above zero");
    double distance = std::abs(std::log(interior[k].first / span / transition));
    if (distance < best_distance) {
      best_distance = distance;
      best = k;
    }
  }
  return best;
}

std::vector<std::string> split(const std::string &line) {
  std::vector<std::string> fields(1);
  for (char c : line) {
    if (c == ',')
      fields.emplace_back();
    else if (c != '\r')
      fields.back() += c;
  }
  return fields;
}

double number(const std::string &text, const std::string &where) {
  char *end = nullptr;
  double value = text.empty() ? 0.0 : std::strtod(text.c_str(), &end);
  if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
    throw ConvergenceError(where + ": '" + text + "' is not a finite number");
  return value;
}

}  // namespace

std::vector<Point> convergence_points(const table::Grid &grid,
                                      const std::function<table::Values(const Point &)> &values, double span) {
  if (!(span > 0) || !(span <= 1)) throw ConvergenceError("the span of the slew thresholds must lie in (0, 1]");
  const auto &slews = grid.slews;
  const auto &loads = grid.loads;
  if (slews.size() < 3 || loads.size() < 3) throw ConvergenceError("a grid of fewer than 3 by 3 points has no interior");

  std::vector<Point> points = {{slews.front(), loads.front()},
                               {slews.front(), loads.back()},
                               {slews.back(), loads.front()},
                               {slews.back(), loads.back()}};

  std::vector<Point> interior;
  std::vector<table::Values> interior_values;
  for (std::size_t i = 1; i + 1 < slews.size(); ++i)
    for (std::size_t j = 1; j + 1 < loads.size(); ++j) {
      interior.emplace_back(slews[i], loads[j]);
      interior_values.push_back(values(interior.back()));
    }
  auto rise = nearest(interior, interior_values, table::RiseTransition, span, interior.size());
  auto fall = nearest(interior, interior_values, table::FallTransition, span, rise);
  points.push_back(interior[rise]);
  if (fall < interior.size()) points.push_back(interior[fall]);
  return points;
}

double convergence_bound(double reference) { return std::max(kRelativeBound * std::abs(reference), kAbsoluteBound); }

double specification_bound(double reference) {
  return std::max(kSpecificationRelative * std::abs(reference), kSpecificationAbsolute);
}

namespace {

double specification_ratio(const ConvergenceRow &row) {
  return std::abs(row.value - row.reference) / specification_bound(row.reference);
}

}  // namespace

SpecificationVerdict judge_specification(const std::vector<ConvergenceRow> &rows) {
  SpecificationVerdict verdict;
  for (const auto &row : rows) {
    if (!std::isfinite(row.value) || !std::isfinite(row.reference))
      throw ConvergenceError(row.cell + " at " + row.corner + ": " + row.figure + " of " + row.related_pin + " to " +
                             row.output + " at slew " + format_number(row.slew) + " load " + format_number(row.load) +
                             " has no finite value or reference");
    double ratio = specification_ratio(row);
    if (!(ratio > 1.0)) continue;
    if (verdict.count == 0 || ratio > verdict.worst_ratio) {
      verdict.worst = row;
      verdict.worst_ratio = ratio;
    }
    ++verdict.count;
  }
  return verdict;
}

std::string specification_reason(const SpecificationVerdict &verdict) {
  const auto &row = verdict.worst;
  return row.figure + " of " + row.related_pin + " to " + row.output + " (" + row.state + ") at slew " +
         format_number(row.slew) + " ns load " + format_number(row.load) + " pF is " + format_number(row.value * 1e3) +
         " ps against " + format_number(row.reference * 1e3) + " ps in the convergence reference, past the bound of " +
         format_number(specification_bound(row.reference) * 1e3) + " ps (" + std::to_string(verdict.count) +
         " values past it)";
}

std::string convergence_header() { return "cell,corner,output,related_pin,state,slew,load,figure,value,reference"; }

std::string convergence_line(const ConvergenceRow &row) {
  return row.cell + "," + row.corner + "," + row.output + "," + row.related_pin + "," + row.state + "," +
         format_number(row.slew) + "," + format_number(row.load) + "," + row.figure + "," +
         format_number(row.value) + "," + format_number(row.reference);
}

namespace {

// rows of a cell's file, or of the release's report with a written flag ending each row
std::vector<ConvergenceRow> read_rows(const std::string &path, const std::string &header,
                                      std::map<std::pair<std::string, std::string>, bool> *written) {
  std::ifstream file(path);
  if (!file) throw ConvergenceError("cannot read " + path);
  std::string line;
  if (!std::getline(file, line) || line != header)
    throw ConvergenceError(path + ": the first line is not the header " + header);
  std::size_t expected = kFields + (written ? 1 : 0);
  std::vector<ConvergenceRow> rows;
  int number_of_line = 1;
  while (std::getline(file, line)) {
    ++number_of_line;
    auto where = path + " line " + std::to_string(number_of_line);
    auto fields = split(line);
    if (fields.size() != expected)
      throw ConvergenceError(where + ": " + std::to_string(fields.size()) + " fields, not " + std::to_string(expected));
    ConvergenceRow row;
    row.cell = fields[0];
    row.corner = fields[1];
    row.output = fields[2];
    row.related_pin = fields[3];
    row.state = fields[4];
    row.slew = number(fields[5], where + " slew");
    row.load = number(fields[6], where + " load");
    row.figure = fields[7];
    row.value = number(fields[8], where + " value");
    row.reference = number(fields[9], where + " reference");
    if (row.cell.empty() || row.corner.empty() || row.figure.empty())
      throw ConvergenceError(where + ": no cell, corner or figure");
    if (written) {
      const auto &flag = fields[kFields];
      if (flag != "0" && flag != "1") throw ConvergenceError(where + ": the written flag '" + flag + "' is not 0 or 1");
      auto [entry, added] = written->emplace(std::make_pair(row.cell, row.corner), flag == "1");
      if (!added && entry->second != (flag == "1"))
        throw ConvergenceError(where + ": " + row.cell + " at " + row.corner + " is both written and left out");
    }
    rows.push_back(row);
  }
  if (rows.empty()) throw ConvergenceError(path + " holds no convergence point");
  return rows;
}

}  // namespace

std::vector<ConvergenceRow> read_convergence(const std::string &path) {
  return read_rows(path, convergence_header(), nullptr);
}

std::string committed_convergence_header() { return convergence_header() + ",written"; }

std::string committed_convergence_line(const ConvergenceRow &row, bool written) {
  return convergence_line(row) + (written ? ",1" : ",0");
}

CommittedConvergence read_committed_convergence(const std::string &path) {
  CommittedConvergence committed;
  committed.rows = read_rows(path, committed_convergence_header(), &committed.written);
  return committed;
}

JudgedConvergence combine_convergence(const std::vector<ConvergenceRow> &fresh,
                                      const std::map<std::pair<std::string, std::string>, bool> &fresh_written,
                                      const CommittedConvergence &committed) {
  JudgedConvergence out;
  for (const auto &row : fresh) {
    auto key = std::make_pair(row.cell, row.corner);
    if (!fresh_written.count(key))
      throw ConvergenceError(row.cell + " at " + row.corner + ": a fresh row without its cell's written flag");
    out.rows.push_back(row);
    out.written[key] = fresh_written.at(key);
    out.fresh.insert(key);
    ++out.fresh_rows;
  }
  for (const auto &row : committed.rows) {
    auto key = std::make_pair(row.cell, row.corner);
    if (out.fresh.count(key)) continue;
    out.rows.push_back(row);
    out.written[key] = committed.written.at(key);
    out.committed.insert(key);
    ++out.committed_rows;
  }
  return out;
}

std::map<std::pair<std::string, std::string>, ConvergenceVerdict> judge_convergence(
    const std::vector<ConvergenceRow> &rows) {
  std::map<std::pair<std::string, std::string>, ConvergenceVerdict> verdicts;
  for (const auto &row : rows) {
    auto &verdict = verdicts[{row.cell, row.corner}];
    double ratio = std::abs(row.value - row.reference) / convergence_bound(row.reference);
    if (verdict.rows == 0 || ratio > verdict.worst_ratio) {
      verdict.worst = row;
      verdict.worst_ratio = ratio;
    }
    ++verdict.rows;
    if (ratio > 1.0) ++verdict.misses;
    if (specification_ratio(row) > 1.0) ++verdict.past_specification;
  }
  return verdicts;
}

std::map<std::pair<std::string, std::string>, std::string> listed_convergence_misses(const std::string &pending_path) {
  return listed_rows(pending_path, "miss:convergence:");
}

std::map<std::pair<std::string, std::string>, std::string> listed_rows(const std::string &pending_path,
                                                                       const std::string &prefix) {
  std::ifstream file(pending_path);
  if (!file) throw ConvergenceError("no pending list " + pending_path);
  std::map<std::pair<std::string, std::string>, std::string> listed;
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    if (line.rfind(prefix, 0) != 0) continue;
    auto where = pending_path + ":" + std::to_string(number);
    auto end = line.find_first_of(" \t");
    auto key = line.substr(prefix.size(), end == std::string::npos ? std::string::npos : end - prefix.size());
    auto slash = key.find('/');
    if (slash == std::string::npos || slash == 0 || slash + 1 == key.size())
      throw ConvergenceError(where + ": the row names no CELL/CORNER");
    std::string reason;
    if (end != std::string::npos) {
      auto start = line.find_first_not_of(" \t", end);
      if (start != std::string::npos) reason = line.substr(start);
    }
    if (reason.empty()) throw ConvergenceError(where + ": the row gives no reason");
    listed[{key.substr(0, slash), key.substr(slash + 1)}] = reason;
  }
  return listed;
}

bool listed_left_out(const std::string &pending_path, const std::string &cell, const std::string &corner) {
  if (pending_path.empty()) return false;
  std::ifstream file(pending_path);
  if (!file) throw ConvergenceError("no pending list " + pending_path);
  const std::string item = ":liberty:" + cell + "/" + corner + "/present";
  std::string line;
  while (std::getline(file, line)) {
    auto end = line.find_first_of(" \t");
    auto key = line.substr(0, end);
    bool reason = end != std::string::npos && line.find_first_not_of(" \t", end) != std::string::npos;
    if (key.size() > item.size() && key.compare(key.size() - item.size(), item.size(), item) == 0 &&
        key.find(':') == key.size() - item.size() && reason)
      return true;
  }
  return false;
}

std::vector<std::string> convergence_failures(
    const std::map<std::pair<std::string, std::string>, ConvergenceVerdict> &verdicts,
    const std::map<std::pair<std::string, std::string>, std::string> &listed) {
  std::vector<std::string> failures;
  for (const auto &[key, verdict] : verdicts) {
    auto where = key.first + " at " + key.second + ": ";
    if (verdict.past_specification && verdict.written)
      failures.push_back(where + std::to_string(verdict.past_specification) +
                         " values past the specification's bound, and the cell was written");
    else if (verdict.misses && !verdict.past_specification && !listed.count(key))
      failures.push_back(where + std::to_string(verdict.misses) + " values past the bound, and no row lists them");
  }
  for (const auto &[key, reason] : listed) {
    auto found = verdicts.find(key);
    auto where = key.first + " at " + key.second + ": ";
    if (found == verdicts.end())
      failures.push_back(where + "listed as a miss but not judged");
    else if (found->second.past_specification)
      failures.push_back(where + "listed as a miss but past the specification's bound, which leaves the cell out");
    else if (!found->second.misses)
      failures.push_back(where + "listed as a miss but within the bound; the row must go");
  }
  return failures;
}

}  // namespace sm::character
