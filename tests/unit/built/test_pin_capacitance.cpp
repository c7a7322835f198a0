#include <catch2/catch_test_macros.hpp>

#include <cctype>
#include <cmath>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "deck/deck.hpp"
#include "fragment.hpp"

namespace {

constexpr double kVacuumPermittivity = 8.8541878128e-12;  // F/m

std::string lower(std::string text) {
  for (auto &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// statements of a SPICE file, continuation lines joined and comments dropped
std::vector<std::string> statements(const std::string &path) {
  std::istringstream lines(sm::deck::read_text(path));
  std::vector<std::string> out;
  std::string line;
  while (std::getline(lines, line)) {
    auto semicolon = line.find(';');
    if (semicolon != std::string::npos) line.erase(semicolon);
    auto begin = line.find_first_not_of(" \t\r");
    if (begin == std::string::npos || line[begin] == '*') continue;
    if (line[begin] == '+') {
      if (!out.empty()) out.back() += " " + line.substr(begin + 1);
      continue;
    }
    out.push_back(line.substr(begin));
  }
  return out;
}

// name = value pairs, a value being a bare word or a braced expression
std::map<std::string, std::string> assignments(const std::string &statement) {
  static const std::regex pair(R"(([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^}]*\}|[^\s{}=]+))");
  std::map<std::string, std::string> out;
  for (auto match = std::sregex_iterator(statement.begin(), statement.end(), pair);
       match != std::sregex_iterator(); ++match) {
    auto value = (*match)[2].str();
    if (value.front() == '{') value = value.substr(1, value.size() - 2);
    out[lower((*match)[1].str())] = value;
  }
  return out;
}

std::vector<std::string> words(const std::string &statement) {
  std::istringstream stream(statement);
  std::vector<std::string> out;
  std::string word;
  while (stream >> word) out.push_back(word);
  return out;
}

// arithmetic over global parameters, enough for the expressions of the model cards
class Evaluator {
 public:
  explicit Evaluator(const std::map<std::string, std::string> &parameters) : parameters_(parameters) {}

  double value(const std::string &text, int depth = 0) {
    if (depth > 20) throw std::runtime_error("parameters nest too deeply at " + text);
    Evaluator inner(parameters_);
    inner.text_ = lower(text);
    inner.depth_ = depth;
    double result = inner.sum();
    inner.skip_space();
    if (inner.position_ != inner.text_.size()) throw std::runtime_error("cannot read expression " + text);
    return result;
  }

 private:
  const std::map<std::string, std::string> &parameters_;
  std::string text_;
  std::size_t position_ = 0;
  int depth_ = 0;

  void skip_space() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  bool take(const std::string &token) {
    skip_space();
    if (text_.compare(position_, token.size(), token) != 0) return false;
    position_ += token.size();
    return true;
  }

  double sum() {
    double result = product();
    while (true) {
      if (take("+"))
        result += product();
      else if (take("-"))
        result -= product();
      else
        return result;
    }
  }

  double product() {
    double result = power();
    while (true) {
      skip_space();
      if (text_.compare(position_, 2, "**") == 0) return result;
      if (take("*"))
        result *= power();
      else if (take("/"))
        result /= power();
      else
        return result;
    }
  }

  double power() {
    double base = unary();
    if (take("**")) return std::pow(base, power());
    return base;
  }

  double unary() {
    if (take("-")) return -unary();
    if (take("+")) return unary();
    return primary();
  }

  double primary() {
    skip_space();
    if (take("(")) {
      double result = sum();
      if (!take(")")) throw std::runtime_error("unbalanced parenthesis in " + text_);
      return result;
    }
    if (position_ < text_.size() && (std::isdigit(static_cast<unsigned char>(text_[position_])) || text_[position_] == '.'))
      return literal();
    std::size_t start = position_;
    while (position_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
      ++position_;
    auto name = text_.substr(start, position_ - start);
    if (name.empty()) throw std::runtime_error("cannot read expression " + text_);
    skip_space();
    if (position_ < text_.size() && text_[position_] == '(')
      throw std::runtime_error("function " + name + " is not expected in " + text_);
    auto found = parameters_.find(name);
    if (found == parameters_.end()) throw std::runtime_error("parameter " + name + " is not defined");
    return value(found->second, depth_ + 1);
  }

  double literal() {
    std::size_t used = 0;
    double result = std::stod(text_.substr(position_), &used);
    position_ += used;
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    for (const auto &[suffix, scale] : scales)
      if (text_.compare(position_, suffix.size(), suffix) == 0) {
        position_ += suffix.size();
        result *= scale;
        break;
      }
    while (position_ < text_.size() && std::isalpha(static_cast<unsigned char>(text_[position_]))) ++position_;
    return result;
  }
};

struct ModelKit {
  std::map<std::string, std::string> parameters;
  std::vector<std::string> files;
};

// the files and global parameters of one section, as the project includes them
ModelKit read_kit(const std::string &section) {
  auto combined = sm::deck::expand_environment("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
  ModelKit kit;
  std::istringstream lines(sm::deck::model_lines(combined, section));
  std::string line;
  while (std::getline(lines, line)) {
    auto parts = words(line);
    if (parts.empty()) continue;
    if (lower(parts[0]) == ".include") kit.files.push_back(parts.at(1));
    if (lower(parts[0]) == ".param")
      for (const auto &[name, value] : assignments(line)) kit.parameters[name] = value;
  }
  for (const auto &file : kit.files) {
    int subckt_depth = 0;
    for (const auto &statement : statements(file)) {
      auto directive = lower(words(statement).at(0));
      if (directive == ".subckt") ++subckt_depth;
      if (directive == ".ends") --subckt_depth;
      if (directive == ".param" && subckt_depth == 0)
        for (const auto &[name, value] : assignments(statement)) kit.parameters[name] = value;
    }
  }
  return kit;
}

struct Gate {
  std::string bin;
  double toxe = 0, epsrox = 0, cgso = 0, cgdo = 0;  // m, -, F/m, F/m
};

bool inside(double size, double low, double high) { return size >= low * (1 - 1e-9) && size < high * (1 - 1e-9); }

// the .model card inside the device's subcircuit whose length and width range holds the device
Gate gate_of(const ModelKit &kit, const std::string &device, double width, double length) {
  Evaluator evaluate(kit.parameters);
  std::vector<Gate> found;
  bool seen = false;
  for (const auto &file : kit.files) {
    bool inside_device = false;
    for (const auto &statement : statements(file)) {
      auto parts = words(statement);
      auto directive = lower(parts.at(0));
      if (directive == ".subckt" && parts.size() > 1 && parts[1] == device) inside_device = seen = true;
      if (directive == ".ends") inside_device = false;
      if (!inside_device || directive != ".model") continue;
      auto card = assignments(statement);
      auto number = [&](const std::string &key) {
        auto item = card.find(key);
        if (item == card.end()) throw std::runtime_error(parts.at(1) + " has no " + key);
        return evaluate.value(item->second);
      };
      if (!inside(length, number("lmin"), number("lmax")) || !inside(width, number("wmin"), number("wmax"))) continue;
      found.push_back({parts.at(1), number("toxe"), number("epsrox"), number("cgso"), number("cgdo")});
    }
  }
  if (!seen) throw std::runtime_error("no subcircuit " + device + " in the tt models");
  if (found.size() != 1)
    throw std::runtime_error(std::to_string(found.size()) + " bins of " + device + " hold the device");
  return found.front();
}

// channel over the drawn area plus overlap, with the gate-drain overlap counted twice because
// the drain swings opposite to the gate; farads
double input_capacitance(const Gate &gate, double width, double length) {
  double oxide = gate.epsrox * kVacuumPermittivity / gate.toxe;
  return oxide * width * length + (gate.cgso + 2 * gate.cgdo) * width;
}

}  // namespace

TEST_CASE("pin A of sm_inv_2 loads its driver by the gate capacitance of its two devices") {
  // measured
  auto path = built::kSourceDir + "/build/frag/tt_025C_1v80/sm_inv_2.csv";
  auto rows = built::read_fragment(path);
  INFO("fragment " << path);
  REQUIRE(rows.has_value());
  std::map<std::string, double> measured;
  std::string outcome;
  for (const auto &row : *rows) {
    if (row.record == "result") outcome += row.name + " " + row.note + "\n";
    if (row.record == "capacitance" && row.cell == "sm_inv_2" && row.corner == "tt_025C_1v80" && row.related_pin == "A" &&
        row.unit == "pF") {
      auto value = built::number(row.value);
      REQUIRE(value.has_value());
      measured[row.name] = *value;
    }
  }
  INFO("result rows\n" << outcome);
  REQUIRE(measured.count("rise_capacitance") == 1);
  REQUIRE(measured.count("fall_capacitance") == 1);

  // hand value
  // the netlist gives sizes in microns, which the scale option of 1u in the models makes metres.
  // each device's bin is the card whose lmin, lmax, wmin and wmax hold it, and its toxe, epsrox,
  // cgso and cgdo are evaluated through the global parameters (sw_func_tox_lv_ratio and its terms)
  auto kit = read_kit("tt");
  double nfet_width = 1.2e-6, pfet_width = 2.0e-6, length = 0.15e-6;
  auto nfet = gate_of(kit, "sky130_fd_pr__nfet_01v8", nfet_width, length);
  auto pfet = gate_of(kit, "sky130_fd_pr__pfet_01v8_hvt", pfet_width, length);
  double hand = (input_capacitance(nfet, nfet_width, length) + input_capacitance(pfet, pfet_width, length)) * 1e12;
  INFO("nfet " << nfet.bin << " toxe " << nfet.toxe << " epsrox " << nfet.epsrox << " cgso " << nfet.cgso << " cgdo "
               << nfet.cgdo);
  INFO("pfet " << pfet.bin << " toxe " << pfet.toxe << " epsrox " << pfet.epsrox << " cgso " << pfet.cgso << " cgdo "
               << pfet.cgdo);
  INFO("hand " << hand << " pF, rise " << measured["rise_capacitance"] << " pF, fall " << measured["fall_capacitance"]
               << " pF");

  // agreement
  // within 30 percent, because the threshold drop and the depletion charge make the settled charge
  // of a full swing smaller than the drawn-area oxide charge, while a factor of 2 must still fail
  CHECK(std::fabs(measured["rise_capacitance"] / hand - 1) <= 0.3);
  CHECK(std::fabs(measured["fall_capacitance"] / hand - 1) <= 0.3);
}
