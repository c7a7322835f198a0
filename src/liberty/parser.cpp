#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

#include "liberty/liberty.hpp"

namespace sm::liberty {

const Attribute *Group::attribute(const std::string &name) const {
  for (const auto &attribute : attributes) {
    if (attribute.name == name) return &attribute;
  }
  return nullptr;
}

const Group *Group::group(const std::string &type, const std::string &arg) const {
  for (const auto &child : groups) {
    if (child.type != type) continue;
    if (arg.empty() || (!child.args.empty() && child.args[0] == arg)) return &child;
  }
  return nullptr;
}

std::vector<const Group *> Group::groups_of(const std::string &type) const {
  std::vector<const Group *> found;
  for (const auto &child : groups) {
    if (child.type == type) found.push_back(&child);
  }
  return found;
}

namespace {

bool is_name_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' || c == '[' ||
         c == ']';
}

std::string trim(const std::string &text) {
  std::size_t begin = 0, end = text.size();
  while (begin < end && std::isspace(static_cast<unsigned char>(text[begin]))) ++begin;
  while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
  return text.substr(begin, end - begin);
}

class Parser {
 public:
  Parser(const std::string &text, const std::string &source) : text_(text), source_(source) {}

  Group parse() {
    skip_space(true);
    if (at_end()) fail("no group found");
    Group root = statement_group();
    skip_space(true);
    if (!at_end()) fail("unexpected text after the top-level group");
    root.source = source_;
    return root;
  }

 private:
  const std::string &text_;
  const std::string &source_;
  std::size_t pos_ = 0;
  int line_ = 1;

  [[noreturn]] void fail(const std::string &message) const {
    throw LibertyError(source_ + ":" + std::to_string(line_) + ": " + message);
  }

  bool at_end() const { return pos_ >= text_.size(); }
  char peek(std::size_t ahead = 0) const {
    return pos_ + ahead < text_.size() ? text_[pos_ + ahead] : '\0';
  }

  void advance() {
    if (text_[pos_] == '\n') ++line_;
    ++pos_;
  }

  // backslash, optional blanks, newline
  bool continuation() {
    if (peek() != '\\') return false;
    std::size_t ahead = 1;
    while (peek(ahead) == ' ' || peek(ahead) == '\t' || peek(ahead) == '\r') ++ahead;
    if (peek(ahead) != '\n') return false;
    pos_ += ahead + 1;
    ++line_;
    return true;
  }

  bool comment() {
    if (peek() == '/' && peek(1) == '*') {
      int start = line_;
      pos_ += 2;
      while (!(peek() == '*' && peek(1) == '/')) {
        if (at_end()) {
          line_ = start;
          fail("unterminated comment");
        }
        advance();
      }
      pos_ += 2;
      return true;
    }
    if (peek() == '/' && peek(1) == '/') {
      while (!at_end() && peek() != '\n') ++pos_;
      return true;
    }
    return false;
  }

  // newlines end a statement without a semicolon, so they are skipped only where asked
  void skip_space(bool newlines) {
    while (!at_end()) {
      char c = peek();
      if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v' || (newlines && c == '\n')) {
        advance();
      } else if (continuation() || comment()) {
      } else {
        break;
      }
    }
  }

  std::string name() {
    std::size_t begin = pos_;
    while (!at_end() && is_name_char(peek())) ++pos_;
    if (pos_ == begin) fail(std::string("expected a name, found '") + peek() + "'");
    return text_.substr(begin, pos_ - begin);
  }

  std::string quoted() {
    int start = line_;
    ++pos_;
    std::string value;
    while (true) {
      if (at_end()) {
        line_ = start;
        fail("unterminated string");
      }
      char c = peek();
      if (c == '"') {
        ++pos_;
        return value;
      }
      if (c == '\\') {
        if (continuation()) continue;
        if (peek(1) == '"') {
          value += "\\\"";
          pos_ += 2;
          continue;
        }
      }
      value += c;
      advance();
    }
  }

  // a bare word runs to the first character in stops, a comment or a newline
  std::string bare(const std::string &stops) {
    std::string value;
    while (!at_end()) {
      char c = peek();
      if (c == '\n' || stops.find(c) != std::string::npos) break;
      if (c == '/' && (peek(1) == '*' || peek(1) == '/')) break;
      if (continuation()) {
        value += ' ';
        continue;
      }
      value += c;
      ++pos_;
    }
    return trim(value);
  }

  std::vector<std::string> arguments() {
    std::vector<std::string> args;
    ++pos_;
    skip_space(true);
    if (peek() == ')') {
      ++pos_;
      return args;
    }
    while (true) {
      skip_space(true);
      if (at_end()) fail("unterminated argument list");
      if (peek() == '"') {
        args.push_back(quoted());
      } else {
        args.push_back(bare(",)"));
        if (args.back().empty() && peek() != ')') fail("empty argument");
      }
      skip_space(true);
      if (peek() == ',') {
        ++pos_;
      } else if (peek() == ')') {
        ++pos_;
        return args;
      } else if (at_end()) {
        fail("unterminated argument list");
      } else {
        fail(std::string("expected ',' or ')', found '") + peek() + "'");
      }
    }
  }

  void end_statement() {
    skip_space(false);
    if (peek() == ';') ++pos_;
  }

  Group statement_group() {
    int start = line_;
    std::string type = name();
    skip_space(true);
    if (peek() != '(') fail("expected '(' after group " + type);
    Group group;
    group.type = type;
    group.line = start;
    group.args = arguments();
    skip_space(true);
    if (peek() != '{') fail("expected '{' to open group " + type);
    ++pos_;
    body(group);
    return group;
  }

  void body(Group &group) {
    while (true) {
      skip_space(true);
      if (at_end()) {
        line_ = group.line;
        fail("group " + group.type + " is not closed");
      }
      if (peek() == '}') {
        ++pos_;
        end_statement();
        return;
      }
      if (peek() == ';') {
        ++pos_;
        continue;
      }
      statement(group);
    }
  }

  void statement(Group &group) {
    int start = line_;
    std::string type = name();
    skip_space(false);

    if (peek() == ':') {
      ++pos_;
      skip_space(false);
      Attribute attribute{type, {}, false, start};
      if (peek() == '"') {
        attribute.values.push_back(quoted());
      } else {
        std::string value = bare(";}");
        if (value.empty()) fail("attribute " + type + " has no value");
        attribute.values.push_back(value);
      }
      group.attributes.push_back(std::move(attribute));
      end_statement();
      return;
    }

    if (peek() == '(') {
      std::vector<std::string> args = arguments();
      skip_space(true);
      if (peek() == '{') {
        ++pos_;
        Group child;
        child.type = type;
        child.args = std::move(args);
        child.line = start;
        body(child);
        group.groups.push_back(std::move(child));
        return;
      }
      group.attributes.push_back(Attribute{type, std::move(args), true, start});
      if (peek() == ';') ++pos_;
      return;
    }

    fail("expected ':' or '(' after " + type);
  }
};

}  // namespace

Group parse_text(const std::string &text, const std::string &source) {
  return Parser(text, source).parse();
}

Group parse_file(const std::string &path) {
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw LibertyError("cannot open Liberty file " + path);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  if (stream.bad()) throw LibertyError("cannot read Liberty file " + path);
  return parse_text(buffer.str(), path);
}

std::vector<double> parse_numbers(const std::string &list) {
  std::vector<double> numbers;
  if (trim(list).empty()) return numbers;

  std::size_t begin = 0;
  while (true) {
    std::size_t comma = list.find(',', begin);
    std::string item = trim(list.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin));
    double value = 0;
    const char *first = item.data();
    const char *last = item.data() + item.size();
    if (!item.empty() && *first == '+') ++first;
    auto [end, error] = std::from_chars(first, last, value);
    if (item.empty() || error != std::errc() || end != last || !std::isfinite(value)) {
      throw LibertyError("garbled number '" + item + "' in \"" + list + "\"");
    }
    numbers.push_back(value);
    if (comma == std::string::npos) break;
    begin = comma + 1;
  }
  return numbers;
}

namespace {

// a table group's type, template and line before what went wrong
std::string table_where(const Group &table_group, const std::string &what) {
  std::string label = table_group.type;
  if (!table_group.args.empty()) label += " (" + table_group.args[0] + ")";
  return label + " at line " + std::to_string(table_group.line) + ": " + what;
}

std::vector<double> table_numbers(const Group &table_group, const std::string &name) {
  const Attribute *attribute = table_group.attribute(name);
  if (!attribute) throw LibertyError(table_where(table_group, "no " + name));
  std::string list;
  for (const auto &value : attribute->values) list += (list.empty() ? "" : ",") + value;
  try {
    return parse_numbers(list);
  } catch (const LibertyError &error) {
    throw LibertyError(table_where(table_group, error.what()));
  }
}

}  // namespace

table::Table read_table(const Group &table_group) {
  auto where = [&](const std::string &what) { return table_where(table_group, what); };
  table::Table table;
  table.index_1 = table_numbers(table_group, "index_1");
  table.index_2 = table_numbers(table_group, "index_2");
  table.values = table_numbers(table_group, "values");
  if (table.index_1.empty() || table.index_2.empty()) throw LibertyError(where("empty index"));
  if (table.values.size() != table.index_1.size() * table.index_2.size()) {
    throw LibertyError(where(std::to_string(table.values.size()) + " values for a " +
                             std::to_string(table.index_1.size()) + " by " +
                             std::to_string(table.index_2.size()) + " table"));
  }
  return table;
}

std::pair<std::vector<double>, std::vector<double>> read_vector_table(const Group &table_group) {
  auto where = [&](const std::string &what) { return table_where(table_group, what); };
  if (table_group.attribute("index_2")) throw LibertyError(where("a table of one index has an index_2"));
  auto index = table_numbers(table_group, "index_1");
  auto values = table_numbers(table_group, "values");
  if (index.empty()) throw LibertyError(where("empty index"));
  if (values.size() != index.size())
    throw LibertyError(where(std::to_string(values.size()) + " values for " + std::to_string(index.size()) + " slews"));
  return {index, values};
}

ReceiverModel read_receiver(const Group &holder, const std::string &where) {
  ReceiverModel receiver;
  const std::pair<const char *, std::vector<double> *> tables[] = {
      {"receiver_capacitance1_rise", &receiver.rise_1}, {"receiver_capacitance1_fall", &receiver.fall_1},
      {"receiver_capacitance2_rise", &receiver.rise_2}, {"receiver_capacitance2_fall", &receiver.fall_2}};
  for (const auto &[name, values] : tables) {
    const Group *table = holder.group(name);
    if (!table) throw LibertyError(where + " has no " + name);
    auto [slews, read] = read_vector_table(*table);
    if (receiver.slews.empty()) receiver.slews = slews;
    if (slews != receiver.slews) throw LibertyError(where + ": " + name + " has another slew index");
    for (double value : read)
      if (!(value > 0)) throw LibertyError(where + ": " + name + " holds a value of zero or less");
    *values = read;
  }
  return receiver;
}

}  // namespace sm::liberty
