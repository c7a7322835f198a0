#include "models/playback.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "deck/deck.hpp"

namespace sm::models {

namespace {

const std::string kFragmentHeader = "record,cell,corner,output,related_pin,name,value,unit,note";

// fields of a CSV line whose fields may be quoted
std::vector<std::string> fields_of(const std::string &line) {
  std::vector<std::string> out(1);
  bool quoted = false;
  for (std::size_t i = 0; i < line.size(); ++i) {
    char c = line[i];
    if (c == '"') {
      if (quoted && i + 1 < line.size() && line[i + 1] == '"') {
        out.back() += '"';
        ++i;
      } else {
        quoted = !quoted;
      }
    } else if (c == ',' && !quoted) {
      out.emplace_back();
    } else {
      out.back() += c;
    }
  }
  if (quoted) throw std::runtime_error("an unclosed quote");
  return out;
}

double number(const std::string &text, const std::string &where) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception &) {
    used = 0;
  }
  if (used == 0 || used != text.size() || !std::isfinite(value))
    throw std::runtime_error(where + ": '" + text + "' is not a finite number");
  return value;
}

// the number after a word of a residual's note, such as "slew" in "... at slew 0.1 load 0.002 ..."
double after(const std::string &note, const std::string &word, const std::string &where) {
  auto key = " " + word + " ";
  auto at = note.find(key);
  if (at == std::string::npos) throw std::runtime_error(where + ": the residual names no " + word);
  auto start = at + key.size();
  auto end = note.find(' ', start);
  return number(note.substr(start, end == std::string::npos ? std::string::npos : end - start), where + " " + word);
}

}  // namespace

std::vector<PlaybackPoint> playback_points(const table::Grid &grid, const table::Point &residual) {
  auto n = grid.slews.size(), m = grid.loads.size();
  if (n < 2 || m < 2) throw std::runtime_error("a playback grid needs two slews and two loads at least");
  auto at = [&](std::size_t i, std::size_t j, double slew_share, double load_share) {
    return table::Point{grid.slews[i] + slew_share * (grid.slews[i + 1] - grid.slews[i]),
                        grid.loads[j] + load_share * (grid.loads[j + 1] - grid.loads[j])};
  };
  auto cell = [](std::size_t size, std::size_t thirds) { return std::min((size - 1) * thirds / 3, size - 2); };
  return {{"residual", residual},
          {"third", at(cell(n, 1), cell(m, 1), 0.3, 0.6)},
          {"two_thirds", at(cell(n, 2), cell(m, 2), 0.6, 0.3)},
          {"last", at(n - 2, m - 2, 0.4, 0.7)}};
}

std::map<ResidualKey, table::Point> read_residuals(const std::vector<std::string> &paths) {
  std::map<ResidualKey, table::Point> out;
  for (const auto &path : paths) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::string line;
    if (!std::getline(file, line) || line != kFragmentHeader)
      throw std::runtime_error(path + ": the first line is not the header " + kFragmentHeader);
    std::map<ResidualKey, table::Point> part;
    for (int number_of_line = 2; std::getline(file, line); ++number_of_line) {
      if (line.rfind("refinement,", 0) != 0) continue;
      auto where = path + ":" + std::to_string(number_of_line);
      std::vector<std::string> fields;
      try {
        fields = fields_of(line);
      } catch (const std::exception &error) {
        throw std::runtime_error(where + ": " + error.what());
      }
      if (fields.size() != 9) throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, not 9");
      if (fields[5].rfind("residual_", 0) != 0) continue;
      const auto &note = fields[8];
      auto last = note.substr(note.find_last_of(' ') + 1);
      auto type = last.rfind("three_state_", 0) == 0 ? last : std::string("combinational");
      part[{fields[1], fields[2], fields[3], fields[4], type}] = {after(note, "slew", where), after(note, "load", where)};
    }
    for (const auto &[key, point] : part) out[key] = point;
  }
  return out;
}

std::string playback_header() {
  return "cell,corner,output,related_pin,timing_type,timing_sense,when,kind,slew,load,cell_rise,cell_fall,rise_transition,"
         "fall_transition";
}

std::string playback_line(const PlaybackRow &row) {
  std::string line = row.cell + "," + row.corner + "," + row.output + "," + row.related_pin + "," + row.timing_type +
                     "," + row.timing_sense + "," + row.when + "," + row.kind + "," + deck::format_number(row.slew) + "," +
                     deck::format_number(row.load);
  for (double value : row.values) line += "," + deck::format_number(value);
  return line;
}

std::vector<PlaybackRow> read_playback(const std::string &path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::string line;
  if (!std::getline(file, line) || line != playback_header())
    throw std::runtime_error(path + ": the first line is not the playback header");
  std::vector<PlaybackRow> rows;
  for (int number_of_line = 2; std::getline(file, line); ++number_of_line) {
    auto where = path + ":" + std::to_string(number_of_line);
    std::vector<std::string> fields;
    std::stringstream stream(line);
    for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.emplace_back();
    if (fields.size() != 14) throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, not 14");
    PlaybackRow row{fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], fields[6], fields[7]};
    if (row.cell.empty() || row.corner.empty() || row.output.empty() || row.related_pin.empty() || row.kind.empty())
      throw std::runtime_error(where + ": no cell, corner, pins or kind");
    row.slew = number(fields[8], where + " slew");
    row.load = number(fields[9], where + " load");
    for (int figure = 0; figure < 4; ++figure) row.values[figure] = number(fields[10 + figure], where + " value");
    rows.push_back(row);
  }
  return rows;
}

}  // namespace sm::models
