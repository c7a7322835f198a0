#include "deck/deck.hpp"

#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace sm::deck {

namespace {

std::string lower(std::string text) {
  for (auto &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string trim(const std::string &text) {
  auto begin = text.find_first_not_of(" \t\r\n");
  if (begin == std::string::npos) return "";
  auto end = text.find_last_not_of(" \t\r\n");
  return text.substr(begin, end - begin + 1);
}

std::vector<std::string> split(const std::string &text) {
  std::istringstream stream(text);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

std::string unquote(const std::string &text) {
  if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front())
    return text.substr(1, text.size() - 2);
  return text;
}

}  // namespace

void write_text(const std::string &path, const std::string &text) {
  fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());
  auto temporary = target;
  temporary += ".part";
  {
    std::ofstream file(temporary, std::ios::binary);
    if (!file) throw DeckError("cannot write " + temporary.string());
    file << text;
    if (!file) throw DeckError("cannot write " + temporary.string());
  }
  fs::rename(temporary, target);
}

std::string pdk_root() {
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw DeckError("PDK_ROOT is not set");
  return root;
}

std::string read_text(const std::string &path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw DeckError("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

std::string expand_environment(const std::string &text) {
  std::string out;
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text[i] != '$') {
      out += text[i];
      continue;
    }
    std::string name;
    std::size_t j = i + 1;
    if (j < text.size() && text[j] == '{') {
      auto close = text.find('}', j);
      if (close == std::string::npos) throw DeckError("unclosed ${ in " + text);
      name = text.substr(j + 1, close - j - 1);
      j = close + 1;
    } else {
      while (j < text.size() && (std::isalnum(static_cast<unsigned char>(text[j])) || text[j] == '_')) name += text[j++];
    }
    if (name.empty()) throw DeckError("bare $ in " + text);
    const char *value = std::getenv(name.c_str());
    if (!value || !*value) throw DeckError("environment variable " + name + " is not set");
    out += value;
    i = j - 1;
  }
  return out;
}

std::string model_lines(const std::string &combined_library, const std::string &section) {
  std::istringstream lines(read_text(combined_library));
  fs::path folder = fs::path(combined_library).parent_path();
  std::string line, out;
  bool inside = false, found = false, ended = false;

  while (std::getline(lines, line)) {
    auto words = split(line);
    if (words.empty()) continue;
    auto directive = lower(words[0]);
    if (!inside) {
      if (directive == ".lib" && words.size() == 2 && lower(words[1]) == lower(section)) inside = found = true;
      continue;
    }
    if (directive == ".endl") {
      ended = true;
      break;
    }
    if (directive == ".param") {
      out += trim(line) + "\n";
    } else if (directive == ".include" || directive == ".inc") {
      if (words.size() != 2) throw DeckError("unreadable include in section " + section + ": " + line);
      fs::path file = unquote(words[1]);
      if (file.is_relative()) file = folder / file;
      if (!fs::exists(file)) throw DeckError("section " + section + " includes missing " + file.string());
      out += ".include " + file.lexically_normal().string() + "\n";
    } else if (directive[0] == '*') {
      continue;
    } else {
      throw DeckError("unexpected line in section " + section + ": " + line);
    }
  }

  if (!found) throw DeckError("no section " + section + " in " + combined_library);
  if (!ended) throw DeckError("section " + section + " has no .endl in " + combined_library);
  return out;
}

std::string fill(const std::string &text, const std::map<std::string, std::string> &fields) {
  std::string out;
  std::set<std::string> used;
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text[i] != '{') {
      out += text[i];
      continue;
    }
    auto close = text.find('}', i);
    if (close == std::string::npos) throw DeckError("unclosed field in template");
    auto name = text.substr(i + 1, close - i - 1);
    auto found = fields.find(name);
    if (found == fields.end()) throw DeckError("template field {" + name + "} has no value");
    out += found->second;
    used.insert(name);
    i = close;
  }
  for (const auto &[name, value] : fields)
    if (!used.count(name)) throw DeckError("value for " + name + " has no field in the template");
  return out;
}

Subckt find_subckt(const std::string &netlist_path, const std::string &name) {
  std::istringstream lines(read_text(netlist_path));
  std::string line, statement;
  bool collecting = false;
  while (std::getline(lines, line)) {
    if (collecting) {
      auto text = trim(line);
      if (!text.empty() && text[0] == '+') {
        statement += " " + text.substr(1);
        continue;
      }
      break;
    }
    auto words = split(line);
    if (words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == name) {
      statement = line;
      collecting = true;
    }
  }
  if (!collecting) throw DeckError("no subckt " + name + " in " + netlist_path);

  Subckt subckt{name, {}};
  auto words = split(statement);
  for (std::size_t i = 2; i < words.size(); ++i) {
    if (words[i].find('=') != std::string::npos || lower(words[i]) == "params:") break;
    subckt.ports.push_back(words[i]);
  }
  return subckt;
}

std::string format_number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

}  // namespace sm::deck
