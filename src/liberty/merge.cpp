#include <algorithm>
#include <cctype>
#include <map>

#include "liberty/liberty.hpp"

namespace sm::liberty {

namespace {

struct Braces {
  std::size_t open = 0, close = 0;
};

std::string at(const std::string &source, int line) { return source + ":" + std::to_string(line) + ": "; }

std::vector<std::size_t> line_starts(const std::string &text) {
  std::vector<std::size_t> starts{0};
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text[i] == '\n') starts.push_back(i + 1);
  }
  return starts;
}

int line_at(const std::vector<std::size_t> &starts, std::size_t position) {
  return static_cast<int>(std::upper_bound(starts.begin(), starts.end(), position) - starts.begin());
}

// A backslash continuation holds neither brace nor quote, so it is passed over as plain text. Inside a
// string only an escaped quote is special, as in the parser.
std::vector<Braces> groups_at(const std::string &text, const std::string &source, std::size_t depth) {
  std::vector<Braces> found;
  std::vector<std::size_t> open;
  auto fail = [&](std::size_t position, const std::string &what) {
    throw LibertyError(at(source, line_at(line_starts(text), position)) + what);
  };

  std::size_t pos = 0;
  while (pos < text.size()) {
    char c = text[pos];
    char next = pos + 1 < text.size() ? text[pos + 1] : '\0';
    if (c == '/' && next == '*') {
      std::size_t end = text.find("*/", pos + 2);
      if (end == std::string::npos) fail(pos, "unterminated comment");
      pos = end + 2;
    } else if (c == '/' && next == '/') {
      pos = std::min(text.find('\n', pos), text.size());
    } else if (c == '"') {
      std::size_t start = pos++;
      while (true) {
        if (pos >= text.size()) fail(start, "unterminated string");
        if (text[pos] == '\\' && pos + 1 < text.size() && text[pos + 1] == '"') {
          pos += 2;
        } else if (text[pos++] == '"') {
          break;
        }
      }
    } else if (c == '{') {
      if (open.size() == depth) found.push_back({pos, 0});
      open.push_back(pos++);
    } else if (c == '}') {
      if (open.empty()) fail(pos, "closing brace without an opening one");
      open.pop_back();
      if (open.size() == depth) found.back().close = pos;
      ++pos;
    } else {
      ++pos;
    }
  }
  if (!open.empty()) fail(open.back(), "brace is not closed");
  return found;
}

// from the start of the group's first line to the end of the line of its closing brace
std::pair<std::size_t, std::size_t> group_lines(const std::string &text, const std::string &source,
                                                const std::vector<std::size_t> &starts, const Group &group,
                                                const Braces &braces) {
  std::string label = group.type + " " + group.args.at(0);
  std::size_t begin = starts.at(group.line - 1);

  // first line
  std::size_t word = begin;
  while (word < text.size() && (text[word] == ' ' || text[word] == '\t')) ++word;
  std::size_t after = word + group.type.size();
  bool alone = text.compare(word, group.type.size(), group.type) == 0 &&
               (after >= text.size() || !(std::isalnum(static_cast<unsigned char>(text[after])) || text[after] == '_'));
  if (!alone) throw LibertyError(at(source, group.line) + label + " shares its first line with other text");

  // last line
  std::size_t end = braces.close + 1;
  while (end < text.size() && (text[end] == ' ' || text[end] == '\t' || text[end] == '\r')) ++end;
  if (end < text.size() && text[end] != '\n') {
    throw LibertyError(at(source, line_at(starts, braces.close)) + "the closing brace of " + label +
                       " shares its line with other text");
  }
  if (end < text.size()) ++end;

  // the lines must hold that group and nothing else, which a brace in an unquoted value would upset
  bool same = false;
  try {
    Group reread = parse_text(text.substr(begin, end - begin), source);
    same = reread.type == group.type && reread.args == group.args;
  } catch (const LibertyError &) {
  }
  if (!same) throw LibertyError(at(source, group.line) + "the braces of " + label + " do not match the parsed group");
  return {begin, end};
}

// empty when the text is exactly one cell group of that name on lines of its own
std::string single_cell_problem(const FreshCell &cell) {
  std::string source = "sample text of cell " + cell.name;
  try {
    Group group = parse_text(cell.text, source);
    if (group.type != "cell") return "it is a " + group.type + " group";
    if (group.args.empty() || group.args[0] != cell.name)
      return "it names " + (group.args.empty() ? std::string("no cell") : "cell " + group.args[0]);
    auto braces = groups_at(cell.text, source, 0);
    if (braces.size() != 1) return "its braces give " + std::to_string(braces.size()) + " groups";
    auto [begin, end] = group_lines(cell.text, source, line_starts(cell.text), group, braces[0]);
    if (begin != 0 || end != cell.text.size()) return "other text stands before or after it";
  } catch (const LibertyError &error) {
    return error.what();
  }
  return "";
}

}  // namespace

std::vector<std::pair<std::string, std::string>> cell_group_texts(const std::string &text, const std::string &source) {
  Group library = parse_text(text, source);
  if (library.type != "library")
    throw LibertyError(at(source, library.line) + "top-level group is " + library.type + ", not library");

  auto braces = groups_at(text, source, 1);
  if (braces.size() != library.groups.size()) {
    throw LibertyError(at(source, library.line) + "the braces of the library give " + std::to_string(braces.size()) +
                       " groups where the parser reads " + std::to_string(library.groups.size()));
  }

  auto starts = line_starts(text);
  std::vector<std::pair<std::string, std::string>> cells;
  std::map<std::string, int> first_line;
  for (std::size_t i = 0; i < library.groups.size(); ++i) {
    const Group &group = library.groups[i];
    if (group.type != "cell") continue;
    if (group.args.empty() || group.args[0].empty())
      throw LibertyError(at(source, group.line) + "cell group without a name");
    const std::string &name = group.args[0];
    auto [first, inserted] = first_line.emplace(name, group.line);
    if (!inserted) {
      throw LibertyError(at(source, group.line) + "cell " + name + " is given twice, first at line " +
                         std::to_string(first->second));
    }
    auto [begin, end] = group_lines(text, source, starts, group, braces[i]);
    cells.emplace_back(name, text.substr(begin, end - begin));
  }
  return cells;
}

MergePlan plan_merge(const std::vector<std::string> &cells, const std::vector<FreshCell> &fresh,
                     const std::string &committed_text, const std::string &committed_source,
                     const std::set<std::string> &listed_left_out) {
  auto fail = [&](const std::string &cell, const std::string &what) {
    throw LibertyError(committed_source + ": cell " + cell + " " + what);
  };
  if (committed_text.empty()) throw LibertyError("committed library " + committed_source + " is empty");

  std::set<std::string> known;
  for (const auto &name : cells) {
    if (!known.insert(name).second) fail(name, "is given twice in the cells of the library");
  }

  // committed groups
  std::map<std::string, std::string> committed;
  for (auto &[name, text] : cell_group_texts(committed_text, committed_source)) {
    if (!known.count(name)) fail(name, "of the committed library is not a cell of the library description");
    committed.emplace(name, std::move(text));
  }

  // sample
  std::map<std::string, const FreshCell *> sample;
  for (const auto &cell : fresh) {
    if (cell.name.empty()) throw LibertyError(committed_source + ": a cell of the sample has no name");
    if (!known.count(cell.name)) fail(cell.name, "of the sample is not a cell of the library description");
    if (!sample.emplace(cell.name, &cell).second) fail(cell.name, "is given twice by the sample");
    if (!cell.written) continue;
    std::string problem = single_cell_problem(cell);
    if (!problem.empty()) fail(cell.name, "of the sample is not a single cell group of that name: " + problem);
    if (!committed.count(cell.name))
      fail(cell.name, "of the sample is not in the committed library, which is older than the sample");
  }

  // library order
  MergePlan plan;
  for (const auto &name : cells) {
    auto taken = sample.find(name);
    if (taken != sample.end()) {
      if (taken->second->written) {
        plan.texts.push_back(taken->second->text);
        plan.fresh.push_back(name);
      } else {
        plan.left_out.push_back(name);
      }
    } else if (auto kept = committed.find(name); kept != committed.end()) {
      plan.texts.push_back(kept->second);
      plan.committed.push_back(name);
    } else if (listed_left_out.count(name)) {
      plan.left_out.push_back(name);
    } else {
      fail(name, "is neither in the sample nor in the committed library, and the pending list does not leave it out");
    }
  }
  return plan;
}

}  // namespace sm::liberty
