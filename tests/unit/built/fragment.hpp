#pragma once

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <string>
#include <vector>

namespace built {

inline const std::string kSourceDir = SM_SOURCE_DIR;

struct Row {
  std::string record, cell, corner, output, related_pin, name, value, unit, note;
};

inline std::vector<std::string> split_csv(const std::string &line) {
  std::vector<std::string> fields(1);
  bool quoted = false;
  for (std::size_t i = 0; i < line.size(); ++i) {
    char c = line[i];
    if (quoted) {
      if (c == '"' && i + 1 < line.size() && line[i + 1] == '"') {
        fields.back() += '"';
        ++i;
      } else if (c == '"') {
        quoted = false;
      } else {
        fields.back() += c;
      }
    } else if (c == '"') {
      quoted = true;
    } else if (c == ',') {
      fields.emplace_back();
    } else if (c != '\r') {
      fields.back() += c;
    }
  }
  return fields;
}

// every row of a fragment, or nothing when the file is missing or its header is not the expected one
inline std::optional<std::vector<Row>> read_fragment(const std::string &path) {
  std::ifstream file(path);
  if (!file) return std::nullopt;
  std::string line;
  if (!std::getline(file, line) || line != "record,cell,corner,output,related_pin,name,value,unit,note")
    return std::nullopt;
  std::vector<Row> rows;
  while (std::getline(file, line)) {
    if (line.empty()) continue;
    auto fields = split_csv(line);
    if (fields.size() != 9) return std::nullopt;
    rows.push_back({fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], fields[6], fields[7], fields[8]});
  }
  return rows;
}

// a finite number spanning the whole text, or nothing
inline std::optional<double> number(const std::string &text) {
  if (text.empty()) return std::nullopt;
  char *end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end != text.c_str() + text.size() || !std::isfinite(value)) return std::nullopt;
  return value;
}

}  // namespace built
