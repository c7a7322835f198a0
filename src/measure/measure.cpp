#include "measure/measure.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <optional>
#include <sstream>

namespace sm::measure {

namespace {

std::vector<std::string> split_lines(const std::string &text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::vector<std::string> split_words(const std::string &line) {
  std::vector<std::string> words;
  std::istringstream stream(line);
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

bool is_point_line(const std::string &line) {
  auto words = split_words(line);
  return !words.empty() && words.front() == "SM";
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::string trim(const std::string &text) {
  auto first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  auto last = text.find_last_not_of(" \t");
  return text.substr(first, last - first + 1);
}

// from_chars ignores the locale, unlike strtod
std::optional<double> parse_number(const std::string &text) {
  double value = 0.0;
  const char *begin = text.data();
  const char *end = begin + text.size();
  auto [stop, error] = std::from_chars(begin, end, value);
  if (error != std::errc() || stop != end) return std::nullopt;
  return value;
}

std::optional<int> parse_index(const std::string &text) {
  int value = 0;
  const char *begin = text.data();
  const char *end = begin + text.size();
  auto [stop, error] = std::from_chars(begin, end, value);
  if (error != std::errc() || stop != end) return std::nullopt;
  return value;
}

std::string where(int point, const std::string &key) {
  return "point " + std::to_string(point) + " key " + key;
}

}  // namespace

std::vector<PointValues> read_points(const std::string &log, const Expectation &expect) {
  std::vector<PointValues> points(expect.points < 0 ? 0 : expect.points);
  std::vector<bool> seen(points.size(), false);

  for (const auto &line : split_lines(log)) {
    if (!is_point_line(line)) continue;
    auto words = split_words(line);

    // point number
    std::optional<int> point;
    for (size_t i = 1; i < words.size(); ++i)
      if (words[i].rfind("point=", 0) == 0) {
        if (point) throw MeasureError("SM line names its point twice: " + line);
        point = parse_index(words[i].substr(6));
        if (!point) throw MeasureError("SM line with an unreadable point: " + line);
      }
    if (!point) throw MeasureError("SM line without a point: " + line);
    if (*point < 0 || *point >= static_cast<int>(points.size()))
      throw MeasureError("point " + std::to_string(*point) + " is outside 0.." +
                         std::to_string(static_cast<int>(points.size()) - 1));
    if (seen[*point]) throw MeasureError("point " + std::to_string(*point) + " printed twice");
    seen[*point] = true;

    // values
    auto &values = points[*point];
    for (size_t i = 1; i < words.size(); ++i) {
      if (words[i].rfind("point=", 0) == 0) continue;
      auto equals = words[i].find('=');
      if (equals == std::string::npos || equals == 0)
        throw MeasureError("point " + std::to_string(*point) + ": word without key=value: " +
                           words[i]);
      auto key = words[i].substr(0, equals);
      auto text = words[i].substr(equals + 1);
      if (values.count(key)) throw MeasureError(where(*point, key) + ": printed twice");
      if (text.empty()) throw MeasureError(where(*point, key) + ": empty value (failed measure)");
      auto value = parse_number(text);
      if (!value) throw MeasureError(where(*point, key) + ": unreadable value " + text);
      if (!std::isfinite(*value)) throw MeasureError(where(*point, key) + ": value " + text);
      values[key] = *value;
    }
  }

  // completeness
  for (int point = 0; point < static_cast<int>(points.size()); ++point) {
    if (!seen[point]) throw MeasureError("point " + std::to_string(point) + " missing");
    for (const auto &key : expect.keys)
      if (!points[point].count(key)) throw MeasureError(where(point, key) + ": missing");
    for (const auto &key : expect.positive_keys) {
      auto found = points[point].find(key);
      if (found == points[point].end()) throw MeasureError(where(point, key) + ": missing");
      if (!(found->second > 0.0)) {
        std::ostringstream text;
        text << found->second;
        throw MeasureError(where(point, key) + ": value " + text.str() + " is not above zero");
      }
    }
    for (const auto &[key, range] : expect.ranges) {
      auto found = points[point].find(key);
      if (found == points[point].end()) throw MeasureError(where(point, key) + ": missing");
      if (found->second < range.first || found->second > range.second) {
        std::ostringstream text;
        text << found->second << " lies outside [" << range.first << ", " << range.second << "]";
        throw MeasureError(where(point, key) + ": value " + text.str());
      }
    }
  }
  return points;
}

std::string point_lines(const std::string &log) {
  std::string lines;
  for (const auto &line : split_lines(log))
    if (is_point_line(line)) lines += trim(line) + "\n";
  return lines;
}

std::string convergence_failure(const std::string &log) {
  // messages of ngspice 45, matched in lower case
  static const std::vector<std::string> messages = {
      "timestep too small",
      "singular matrix",
      "matrix is singular",
      "no convergence",
      "non-convergence",
      "iterations without convergence",
      "iteration limit reached",
      "transient solution failed",
      "dc solution failed",
      "operating point failed",
      "transient op failed",
      "operating point could not be simulated",
      "simulation(s) aborted",
  };

  for (const auto &line : split_lines(log)) {
    if (is_point_line(line)) continue;
    auto text = lower(line);
    for (const auto &message : messages)
      if (text.find(message) != std::string::npos) return trim(line);
  }
  return "";
}

}  // namespace sm::measure
