#include "parasitics/parasitics.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <optional>
#include <set>

#include "deck/deck.hpp"

namespace sm::parasitics {

namespace {

struct Token {
  std::string text;
  int line = 0;
  bool quoted = false;
};

std::vector<Token> lef_tokens(const std::string &text, const std::string &path) {
  std::vector<Token> tokens;
  int line = 1;
  std::size_t i = 0;
  while (i < text.size()) {
    char c = text[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (c == '#') {
      while (i < text.size() && text[i] != '\n') ++i;
    } else if (c == '"') {
      auto close = text.find('"', i + 1);
      if (close == std::string::npos) throw ParasiticsError(path + ":" + std::to_string(line) + ": unclosed string");
      std::string quoted = text.substr(i + 1, close - i - 1);
      tokens.push_back({quoted, line, true});
      for (char inner : quoted)
        if (inner == '\n') ++line;
      i = close + 1;
    } else if (c == ';') {
      tokens.push_back({";", line, false});
      ++i;
    } else {
      std::size_t start = i;
      while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i])) && text[i] != ';' &&
             text[i] != '"')
        ++i;
      tokens.push_back({text.substr(start, i - start), line, false});
    }
  }
  return tokens;
}

bool is(const Token &token, const char *word) { return !token.quoted && token.text == word; }

class LefReader {
 public:
  LefReader(std::vector<Token> tokens, std::string path) : tokens_(std::move(tokens)), path_(std::move(path)) {}

  bool done() const { return next_ >= tokens_.size(); }
  const Token &peek(std::size_t ahead = 0) const {
    if (next_ + ahead >= tokens_.size()) throw ParasiticsError(path_ + ": ends inside a statement");
    return tokens_[next_ + ahead];
  }
  Token take() {
    const Token &token = peek();
    ++next_;
    return token;
  }

  // the tokens up to the next semicolon, which is consumed
  std::vector<Token> statement() {
    std::vector<Token> words;
    int first = peek().line;
    while (true) {
      if (done()) throw ParasiticsError(path_ + ":" + std::to_string(first) + ": statement without ;");
      Token token = take();
      if (is(token, ";")) return words;
      words.push_back(token);
    }
  }

  // true and consumed when the next two tokens are END NAME
  bool block_end(const std::string &name) {
    if (done()) throw ParasiticsError(path_ + ": no END " + name);
    if (!is(peek(), "END")) return false;
    if (next_ + 1 >= tokens_.size() || peek(1).text != name) return false;
    next_ += 2;
    return true;
  }

  // skips to END NAME whatever lies between
  void skip_block(const std::string &name) {
    while (!block_end(name)) ++next_;
  }

  std::string where(const Token &token) const { return path_ + ":" + std::to_string(token.line); }

  double number(const Token &token) const {
    const char *begin = token.text.c_str();
    char *end = nullptr;
    double value = std::strtod(begin, &end);
    if (token.quoted || token.text.empty() || *end != '\0' || !std::isfinite(value))
      throw ParasiticsError(where(token) + ": garbled number '" + token.text + "'");
    return value;
  }

 private:
  std::vector<Token> tokens_;
  std::string path_;
  std::size_t next_ = 0;
};

void read_units(LefReader &reader, bool &capacitance_seen, bool &resistance_seen) {
  while (!reader.block_end("UNITS")) {
    auto words = reader.statement();
    if (words.empty()) continue;
    bool capacitance = is(words[0], "CAPACITANCE");
    bool resistance = is(words[0], "RESISTANCE");
    if (!capacitance && !resistance) continue;

    const char *unit = capacitance ? "PICOFARADS" : "OHMS";
    if (words.size() != 3 || !is(words[1], unit) || reader.number(words[2]) != 1)
      throw ParasiticsError(reader.where(words[0]) + ": needs " + words[0].text + " " + unit +
                            " 1, the unit that the layer values are read in");
    (capacitance ? capacitance_seen : resistance_seen) = true;
  }
}

struct LayerValues {
  std::optional<Token> type, rpersq, cpersqdist, edgecapacitance;
};

void keep(std::optional<Token> &slot, const std::vector<Token> &words, std::size_t index, LefReader &reader,
          const std::string &layer) {
  if (words.size() != index + 1)
    throw ParasiticsError(reader.where(words[0]) + ": layer " + layer + ": expected one value after " +
                          words[index - 1].text);
  if (slot) throw ParasiticsError(reader.where(words[0]) + ": layer " + layer + ": " + words[0].text + " twice");
  slot = words[index];
}

void read_layer(LefReader &reader, std::map<std::string, Technology> &layers) {
  Token name = reader.take();
  LayerValues values;
  Token end = name;
  while (true) {
    if (!reader.done()) end = reader.peek();
    if (reader.block_end(name.text)) break;
    auto words = reader.statement();
    if (words.empty()) continue;
    if (is(words[0], "TYPE") && words.size() >= 2)
      keep(values.type, words, 1, reader, name.text);
    else if (is(words[0], "RESISTANCE") && words.size() >= 2 && is(words[1], "RPERSQ"))
      keep(values.rpersq, words, 2, reader, name.text);
    else if (is(words[0], "CAPACITANCE") && words.size() >= 2 && is(words[1], "CPERSQDIST"))
      keep(values.cpersqdist, words, 2, reader, name.text);
    else if (is(words[0], "EDGECAPACITANCE"))
      keep(values.edgecapacitance, words, 1, reader, name.text);
  }
  if (!values.type || values.type->text != "ROUTING") return;

  auto value = [&](const std::optional<Token> &slot, const char *what, bool above_zero) {
    if (!slot) throw ParasiticsError(reader.where(end) + ": routing layer " + name.text + " has no " + what);
    double number = reader.number(*slot);
    if (above_zero ? !(number > 0) : !(number >= 0))
      throw ParasiticsError(reader.where(*slot) + ": routing layer " + name.text + ": " + what + " " + slot->text +
                            (above_zero ? " is not above zero" : " is negative"));
    return number;
  };
  Technology technology;
  technology.rpersq = value(values.rpersq, "RESISTANCE RPERSQ", true);
  technology.cpersqdist = value(values.cpersqdist, "CAPACITANCE CPERSQDIST", false);
  technology.edgecapacitance = value(values.edgecapacitance, "EDGECAPACITANCE", false);
  if (!layers.emplace(name.text, technology).second)
    throw ParasiticsError(reader.where(name) + ": layer " + name.text + " twice");
}

}  // namespace

std::map<std::string, Technology> read_technology_lef(const std::string &path) {
  std::string text;
  try {
    text = deck::read_text(path);
  } catch (const deck::DeckError &error) {
    throw ParasiticsError(error.what());
  }
  LefReader reader(lef_tokens(text, path), path);

  // blocks that end with END and their own name, or with END and the keyword
  const std::set<std::string> named_blocks = {"SITE", "VIA", "VIARULE", "MACRO", "NONDEFAULTRULE", "ARRAY"};
  const std::set<std::string> keyword_blocks = {"PROPERTYDEFINITIONS", "SPACING"};

  std::map<std::string, Technology> layers;
  bool capacitance_unit = false, resistance_unit = false;
  while (!reader.done()) {
    const Token &token = reader.peek();
    if (is(token, "END") && reader.peek(1).text == "LIBRARY") break;
    if (is(token, "UNITS")) {
      reader.take();
      read_units(reader, capacitance_unit, resistance_unit);
    } else if (is(token, "LAYER")) {
      reader.take();
      read_layer(reader, layers);
    } else if (!token.quoted && named_blocks.count(token.text)) {
      reader.take();
      reader.skip_block(reader.take().text);
    } else if (!token.quoted && keyword_blocks.count(token.text)) {
      reader.skip_block(reader.take().text);
    } else if (is(token, "BEGINEXT")) {
      while (!is(reader.take(), "ENDEXT")) {
      }
    } else {
      reader.statement();
    }
  }

  if (!capacitance_unit || !resistance_unit)
    throw ParasiticsError(path + ": UNITS must state CAPACITANCE PICOFARADS 1 and RESISTANCE OHMS 1");
  if (layers.empty()) throw ParasiticsError(path + ": no routing layer");
  return layers;
}

}  // namespace sm::parasitics
