#include "parasitics/parasitics.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>

#include "deck/deck.hpp"

namespace sm::parasitics {

namespace {

std::string spef_number(double value) {
  if (value == 0) return "0";
  char text[40];
  std::snprintf(text, sizeof text, "%.12g", value);
  return text;
}

bool is_port(const std::string &node) { return node.find(':') == std::string::npos; }

bool valid_direction(char direction) { return direction == 'I' || direction == 'O' || direction == 'B'; }

bool internal_of(const std::string &node, const std::string &net) {
  return node.size() > net.size() + 1 && node.compare(0, net.size(), net) == 0 && node[net.size()] == ':' &&
         node.find(':', net.size() + 1) == std::string::npos;
}

bool plain_name(const std::string &name) {
  return !name.empty() && name[0] != '*' &&
         std::none_of(name.begin(), name.end(), [](char c) { return std::isspace(static_cast<unsigned char>(c)); });
}

// pins in their own order, then internal nodes by number
std::vector<std::string> node_order(const RcNet &net) {
  std::vector<std::string> nodes;
  for (const auto &[pin, direction] : net.pins)
    if (net.capacitance.count(pin)) nodes.push_back(pin);
  std::vector<std::string> internal;
  for (const auto &[node, value] : net.capacitance)
    if (std::find(nodes.begin(), nodes.end(), node) == nodes.end()) internal.push_back(node);
  auto number = [&](const std::string &node) {
    return std::strtol(node.c_str() + net.name.size() + 1, nullptr, 10);
  };
  std::stable_sort(internal.begin(), internal.end(),
                   [&](const std::string &a, const std::string &b) { return number(a) < number(b); });
  nodes.insert(nodes.end(), internal.begin(), internal.end());
  return nodes;
}

}  // namespace

std::string write_spef(const std::vector<RcNet> &nets, const std::vector<std::pair<std::string, char>> &ports,
                       const std::string &corner, const std::string &design) {
  std::map<std::string, char> port_directions;
  for (const auto &[name, direction] : ports) {
    if (!plain_name(name) || !is_port(name)) throw ParasiticsError("SPEF port '" + name + "' is not a plain name");
    if (!valid_direction(direction)) throw ParasiticsError("SPEF port " + name + " has no direction I, O or B");
    if (!port_directions.emplace(name, direction).second) throw ParasiticsError("SPEF port " + name + " twice");
  }

  std::ostringstream out;
  out << "*SPEF \"IEEE 1481-1998\"\n"
      << "*DESIGN \"" << design << "\"\n"
      << "*DATE \"not recorded, so that the file is reproducible\"\n"
      << "*VENDOR \"" << design << "\"\n"
      << "*PROGRAM \"smviews\"\n"
      << "*VERSION \"1\"\n"
      << "*DESIGN_FLOW \"MISSING_NETS\" \"NETLIST_TYPE_VERILOG\"\n"
      << "*DIVIDER /\n"
      << "*DELIMITER :\n"
      << "*BUS_DELIMITER [ ]\n"
      << "*T_UNIT 1 NS\n"
      << "*C_UNIT 1 FF\n"
      << "*R_UNIT 1 OHM\n"
      << "*L_UNIT 1 HENRY\n\n";

  out << "// corner " << corner << "\n// routed nets:";
  for (const RcNet &net : nets) out << " " << net.name;
  out << "\n// all other nets are ideal\n\n";

  if (!ports.empty()) {
    out << "*PORTS\n";
    for (const auto &[name, direction] : ports) out << name << " " << direction << "\n";
    out << "\n";
  }

  std::set<std::string> written;
  for (const RcNet &net : nets) {
    std::string where = "SPEF net " + net.name;
    if (!plain_name(net.name) || !is_port(net.name))
      throw ParasiticsError("SPEF net name '" + net.name + "' is not a plain name");
    if (!written.insert(net.name).second) throw ParasiticsError(where + " twice");

    std::set<std::string> pins;
    for (const auto &[pin, direction] : net.pins) {
      if (!plain_name(pin)) throw ParasiticsError(where + ": pin '" + pin + "' is not a plain name");
      if (!valid_direction(direction)) throw ParasiticsError(where + ": pin " + pin + " has no direction I, O or B");
      if (is_port(pin)) {
        auto port = port_directions.find(pin);
        if (port == port_directions.end()) throw ParasiticsError(where + ": " + pin + " is not one of the ports");
        if (port->second != direction)
          throw ParasiticsError(where + ": port " + pin + " is " + direction + " on the net but " + port->second +
                                " among the ports");
      }
      if (!pins.insert(pin).second) throw ParasiticsError(where + ": pin " + pin + " twice");
    }
    auto check_node = [&](const std::string &node) {
      if (!pins.count(node) && !internal_of(node, net.name))
        throw ParasiticsError(where + ": node " + node + " is neither a pin of the net nor " + net.name + ":K");
    };

    out << "*D_NET " << net.name << " " << spef_number(net.total_pf * 1000.0) << "\n";
    out << "*CONN\n";
    for (const auto &[pin, direction] : net.pins) out << (is_port(pin) ? "*P " : "*I ") << pin << " " << direction << "\n";

    out << "*CAP\n";
    int index = 1;
    for (const std::string &node : node_order(net)) {
      check_node(node);
      double value = net.capacitance.at(node);
      if (!(value >= 0) || !std::isfinite(value))
        throw ParasiticsError(where + ": capacitance at " + node + " must be finite and zero or above");
      out << index++ << " " << node << " " << spef_number(value * 1000.0) << "\n";
    }

    out << "*RES\n";
    index = 1;
    for (const auto &[a, b, kohm] : net.resistors) {
      check_node(a);
      check_node(b);
      if (!(kohm >= 0) || !std::isfinite(kohm))
        throw ParasiticsError(where + ": resistance " + a + " to " + b + " must be finite and zero or above");
      out << index++ << " " << a << " " << b << " " << spef_number(kohm * 1000.0) << "\n";
    }
    out << "*END\n\n";
  }
  return out.str();
}

// reader

namespace {

struct Line {
  int number = 0;
  std::vector<std::string> words;  // quoted strings keep their quotes
};

std::vector<Line> spef_lines(const std::string &text, const std::string &path) {
  std::vector<Line> lines;
  bool in_block_comment = false;
  int block_start = 0;
  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    Line line{number, {}};
    std::size_t i = 0;
    while (i < raw.size()) {
      if (in_block_comment) {
        auto close = raw.find("*/", i);
        if (close == std::string::npos) break;
        in_block_comment = false;
        i = close + 2;
        continue;
      }
      char c = raw[i];
      if (std::isspace(static_cast<unsigned char>(c))) {
        ++i;
      } else if (raw.compare(i, 2, "//") == 0) {
        break;
      } else if (raw.compare(i, 2, "/*") == 0) {
        in_block_comment = true;
        block_start = number;
        i += 2;
      } else if (c == '"') {
        auto close = raw.find('"', i + 1);
        if (close == std::string::npos) throw ParasiticsError(path + ":" + std::to_string(number) + ": unclosed string");
        line.words.push_back(raw.substr(i, close - i + 1));
        i = close + 1;
      } else {
        std::size_t start = i;
        while (i < raw.size() && !std::isspace(static_cast<unsigned char>(raw[i])) && raw.compare(i, 2, "//") != 0)
          ++i;
        line.words.push_back(raw.substr(start, i - start));
      }
    }
    if (!line.words.empty()) lines.push_back(line);
  }
  if (in_block_comment) throw ParasiticsError(path + ":" + std::to_string(block_start) + ": unclosed /* comment");
  return lines;
}

class SpefReader {
 public:
  explicit SpefReader(std::string path) : path_(std::move(path)) {}

  std::vector<RcNet> read(const std::vector<Line> &lines) {
    if (lines.empty() || lines.front().words[0] != "*SPEF")
      throw ParasiticsError(path_ + ":" + std::to_string(lines.empty() ? 1 : lines.front().number) +
                            ": not a SPEF file, it must begin with *SPEF");
    for (const Line &line : lines) {
      line_ = line.number;
      read_line(line.words);
    }
    if (net_) throw ParasiticsError(path_ + ": net " + net_->name + " has no *END");
    return nets_;
  }

 private:
  enum class Section { header, names, ports, net, conn, cap, res };

  std::string where() const { return path_ + ":" + std::to_string(line_); }
  [[noreturn]] void fail(const std::string &message) const { throw ParasiticsError(where() + ": " + message); }

  double number(const std::string &word) const {
    if (word.find(':') != std::string::npos) fail("triplet value " + word + " is not supported");
    const char *begin = word.c_str();
    char *end = nullptr;
    double value = std::strtod(begin, &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value)) fail("garbled number '" + word + "'");
    return value;
  }

  double nonnegative(const std::string &word) const {
    double value = number(word);
    if (value < 0) fail("negative value " + word);
    return value;
  }

  void count(const std::vector<std::string> &words, std::size_t low, std::size_t high) const {
    if (words.size() < low || words.size() > high) fail("wrong number of fields after " + words[0]);
  }

  void quoted(const std::vector<std::string> &words, std::size_t from) const {
    for (std::size_t i = from; i < words.size(); ++i)
      if (words[i].size() < 2 || words[i].front() != '"') fail(words[0] + " takes quoted text");
  }

  double unit(const std::vector<std::string> &words, const std::map<std::string, double> &scales) const {
    count(words, 3, 3);
    double factor = number(words[1]);
    if (!(factor > 0)) fail(words[0] + " needs a number above zero");
    auto scale = scales.find(words[2]);
    if (scale == scales.end()) fail("unknown unit " + words[2] + " after " + words[0]);
    return factor * scale->second;
  }

  char direction(const std::string &word) const {
    if (word != "I" && word != "O" && word != "B") fail("direction '" + word + "' is not I, O or B");
    return word[0];
  }

  std::string name(const std::string &word) const {
    if (!word.empty() && word[0] == '*') fail("name " + word + " looks like a *NAME_MAP index, which is not supported");
    if (!word.empty() && word[0] == '"') fail("quoted text " + word + " where a name was expected");
    return word;
  }

  // *C x y, *L value, *S rise fall, *D cell after a port or pin
  void attributes(const std::vector<std::string> &words, std::size_t from) const {
    for (std::size_t i = from; i < words.size();) {
      const std::string &key = words[i];
      std::size_t values = key == "*C" || key == "*S" ? 2 : key == "*L" || key == "*D" ? 1 : 0;
      if (values == 0) fail("unknown keyword " + key + " after a port or pin");
      if (i + values >= words.size()) fail(key + " needs " + std::to_string(values) + " values");
      if (key != "*D")
        for (std::size_t k = 1; k <= values; ++k) number(words[i + k]);
      i += values + 1;
    }
  }

  std::string node(const std::string &word) const {
    std::string text = name(word);
    if (net_pins_.count(text) || internal_of(text, net_->name)) return text;
    fail("node " + text + " is neither a *CONN pin of net " + net_->name + " nor " + net_->name + ":K");
  }

  void need_net(const std::string &keyword) const {
    if (!net_) fail(keyword + " outside a *D_NET");
  }

  void read_line(const std::vector<std::string> &words) {
    const std::string &keyword = words[0];
    if (keyword[0] != '*') {
      read_entry(words);
      return;
    }

    if (keyword == "*SPEF" || keyword == "*DESIGN" || keyword == "*DATE" || keyword == "*VENDOR" ||
        keyword == "*PROGRAM" || keyword == "*VERSION") {
      header_only(keyword);
      count(words, 2, 2);
      quoted(words, 1);
    } else if (keyword == "*DESIGN_FLOW") {
      header_only(keyword);
      count(words, 2, 100);
      quoted(words, 1);
    } else if (keyword == "*DIVIDER") {
      header_only(keyword);
      count(words, 2, 2);
    } else if (keyword == "*DELIMITER") {
      header_only(keyword);
      count(words, 2, 2);
      if (words[1] != ":") fail("*DELIMITER " + words[1] + " is not supported, only :");
    } else if (keyword == "*BUS_DELIMITER") {
      header_only(keyword);
      count(words, 2, 3);
    } else if (keyword == "*T_UNIT") {
      header_only(keyword);
      unit(words, {{"NS", 1.0}, {"PS", 1e-3}});
    } else if (keyword == "*C_UNIT") {
      header_only(keyword);
      capacitance_scale_ = unit(words, {{"FF", 1e-3}, {"PF", 1.0}});
    } else if (keyword == "*R_UNIT") {
      header_only(keyword);
      resistance_scale_ = unit(words, {{"OHM", 1e-3}, {"KOHM", 1.0}});
    } else if (keyword == "*L_UNIT") {
      header_only(keyword);
      unit(words, {{"HENRY", 1.0}, {"MH", 1e-3}, {"UH", 1e-6}});
    } else if (keyword == "*NAME_MAP") {
      fail("*NAME_MAP is not supported, the SPEF must name its nets and pins in full");
    } else if (keyword == "*POWER_NETS" || keyword == "*GROUND_NETS") {
      outside_net(keyword);
      section_ = Section::names;
      for (std::size_t i = 1; i < words.size(); ++i) name(words[i]);
    } else if (keyword == "*PORTS") {
      outside_net(keyword);
      count(words, 1, 1);
      section_ = Section::ports;
    } else if (keyword == "*D_NET") {
      start_net(words);
    } else if (keyword == "*CONN") {
      need_net(keyword);
      count(words, 1, 1);
      if (section_ != Section::net) fail("*CONN must follow *D_NET");
      section_ = Section::conn;
    } else if (keyword == "*P" || keyword == "*I" || keyword == "*N") {
      if (section_ != Section::conn) fail(keyword + " outside *CONN");
      read_connection(words);
    } else if (keyword == "*CAP") {
      need_net(keyword);
      count(words, 1, 1);
      if (section_ != Section::net && section_ != Section::conn) fail("*CAP must follow *CONN");
      section_ = Section::cap;
    } else if (keyword == "*RES") {
      need_net(keyword);
      count(words, 1, 1);
      if (section_ == Section::res) fail("*RES twice");
      section_ = Section::res;
    } else if (keyword == "*END") {
      need_net(keyword);
      count(words, 1, 1);
      net_ = nullptr;
      section_ = Section::names;
      in_header_ = false;
    } else {
      fail("unknown or unsupported keyword " + keyword);
    }
  }

  void header_only(const std::string &keyword) const {
    if (!in_header_) fail(keyword + " after the header");
  }

  void outside_net(const std::string &keyword) {
    if (net_) fail(keyword + " inside *D_NET " + net_->name);
    in_header_ = false;
  }

  void start_net(const std::vector<std::string> &words) {
    if (net_) fail("*D_NET inside *D_NET " + net_->name + ", which has no *END");
    if (capacitance_scale_ == 0 || resistance_scale_ == 0) fail("*D_NET before *C_UNIT and *R_UNIT");
    if (words.size() != 3 && !(words.size() == 5 && words[3] == "*V")) fail("*D_NET needs a net name and its total");
    if (words.size() == 5) number(words[4]);
    in_header_ = false;

    RcNet net;
    net.name = name(words[1]);
    if (!net_names_.insert(net.name).second) fail("net " + net.name + " twice");
    net.total_pf = nonnegative(words[2]) * capacitance_scale_;
    nets_.push_back(net);
    net_ = &nets_.back();
    net_pins_.clear();
    section_ = Section::net;
  }

  void read_connection(const std::vector<std::string> &words) {
    if (words.size() < 2) fail(words[0] + " needs a name");
    std::string pin = name(words[1]);
    if (words[0] == "*N") {
      if (!internal_of(pin, net_->name)) fail("*N " + pin + " is not an internal node " + net_->name + ":K");
      attributes(words, 2);
      return;
    }
    if (words.size() < 3) fail(words[0] + " " + pin + " needs a direction");
    char pin_direction = direction(words[2]);
    attributes(words, 3);

    if (words[0] == "*P") {
      if (!is_port(pin)) fail("*P " + pin + " is an instance pin, which takes *I");
      if (!ports_.count(pin)) fail("*P " + pin + " is not in *PORTS");
    } else if (is_port(pin)) {
      fail("*I " + pin + " is not of the form instance:pin");
    }
    if (!net_pins_.insert(pin).second) fail("pin " + pin + " twice on net " + net_->name);
    auto other = pin_nets_.emplace(pin, net_->name);
    if (!other.second) fail("pin " + pin + " is on net " + other.first->second + " and on net " + net_->name);
    net_->pins.emplace_back(pin, pin_direction);
    if (net_->driver.empty() && ((words[0] == "*I" && pin_direction == 'O') || (words[0] == "*P" && pin_direction == 'I')))
      net_->driver = pin;
  }

  void read_entry(const std::vector<std::string> &words) {
    switch (section_) {
      case Section::names:
        for (const std::string &word : words) name(word);
        return;
      case Section::ports: {
        if (words.size() < 2) fail("port " + words[0] + " needs a direction");
        std::string port = name(words[0]);
        if (!is_port(port)) fail("port " + port + " holds the delimiter :");
        direction(words[1]);
        attributes(words, 2);
        if (!ports_.insert(port).second) fail("port " + port + " twice");
        return;
      }
      case Section::cap: {
        if (words.size() == 4) fail("coupling capacitance " + words[1] + " to " + words[2] + " is not supported");
        if (words.size() != 3) fail("a *CAP entry is an index, a node and a value");
        index(words[0]);
        std::string at = node(words[1]);
        net_->capacitance[at] += nonnegative(words[2]) * capacitance_scale_;
        return;
      }
      case Section::res: {
        if (words.size() != 4) fail("a *RES entry is an index, two nodes and a value");
        index(words[0]);
        std::string a = node(words[1]), b = node(words[2]);
        double kohm = nonnegative(words[3]) * resistance_scale_;
        net_->resistors.emplace_back(a, b, kohm);
        net_->total_kohm += kohm;
        return;
      }
      default:
        fail("unexpected text '" + words[0] + "'");
    }
  }

  void index(const std::string &word) const {
    if (word.empty() || !std::all_of(word.begin(), word.end(), [](char c) { return c >= '0' && c <= '9'; }))
      fail("garbled index '" + word + "'");
  }

  std::string path_;
  int line_ = 0;
  bool in_header_ = true;
  Section section_ = Section::header;
  double capacitance_scale_ = 0;  // pF per unit
  double resistance_scale_ = 0;   // kOhm per unit
  std::set<std::string> ports_, net_names_, net_pins_;
  std::map<std::string, std::string> pin_nets_;  // pin -> net, over the whole file
  std::vector<RcNet> nets_;
  RcNet *net_ = nullptr;
};

}  // namespace

std::vector<RcNet> read_spef(const std::string &path) {
  std::string text;
  try {
    text = deck::read_text(path);
  } catch (const deck::DeckError &error) {
    throw ParasiticsError(error.what());
  }
  return SpefReader(path).read(spef_lines(text, path));
}

std::vector<std::string> compare_totals(const std::vector<RcNet> &routes_nets, const std::vector<RcNet> &spef_nets,
                                        double tolerance) {
  std::vector<std::string> failures;
  auto compare = [&](const std::string &net, const char *what, const char *unit, double routes, double spef) {
    double deviation = routes != 0 ? std::fabs(spef - routes) / std::fabs(routes) : (spef != 0 ? INFINITY : 0.0);
    if (deviation > tolerance || std::isnan(deviation))
      failures.push_back("net " + net + ": total " + what + " " + spef_number(spef) + " " + unit + " in the SPEF, " +
                         spef_number(routes) + " " + unit + " from the routes (" + spef_number(deviation * 100) +
                         "% apart, " + spef_number(tolerance * 100) + "% allowed)");
  };

  for (const RcNet &routed : routes_nets) {
    auto spef = std::find_if(spef_nets.begin(), spef_nets.end(), [&](const RcNet &net) { return net.name == routed.name; });
    if (spef == spef_nets.end()) {
      failures.push_back("net " + routed.name + ": routed but not in the SPEF");
      continue;
    }
    compare(routed.name, "capacitance", "pF", routed.total_pf, spef->total_pf);
    compare(routed.name, "resistance", "kOhm", routed.total_kohm, spef->total_kohm);
  }
  for (const RcNet &net : spef_nets)
    if (std::none_of(routes_nets.begin(), routes_nets.end(), [&](const RcNet &routed) { return routed.name == net.name; }))
      failures.push_back("net " + net.name + ": in the SPEF but not routed");
  return failures;
}

}  // namespace sm::parasitics
