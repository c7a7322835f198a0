#include "parasitics/parasitics.hpp"

#include <algorithm>
#include <cctype>
#include <functional>
#include <set>

#include "deck/deck.hpp"

namespace sm::parasitics {

namespace {

struct Word {
  std::string text;
  int line = 0;
};

bool identifier_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool identifier_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }

std::vector<Word> verilog_words(const std::string &text, const std::string &path) {
  std::vector<Word> words;
  int line = 1;
  std::size_t i = 0;
  auto where = [&] { return path + ":" + std::to_string(line); };
  while (i < text.size()) {
    char c = text[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (text.compare(i, 2, "//") == 0 || c == '`') {
      while (i < text.size() && text[i] != '\n') ++i;
    } else if (text.compare(i, 2, "/*") == 0) {
      auto close = text.find("*/", i + 2);
      if (close == std::string::npos) throw ParasiticsError(where() + ": unclosed /* comment");
      line += static_cast<int>(std::count(text.begin() + i, text.begin() + close, '\n'));
      i = close + 2;
    } else if (c == '\\') {
      // an escaped identifier runs to the next white space
      std::size_t start = i;
      while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i]))) ++i;
      words.push_back({text.substr(start, i - start), line});
    } else if (identifier_start(c)) {
      std::size_t start = i;
      while (i < text.size() && identifier_char(text[i])) ++i;
      words.push_back({text.substr(start, i - start), line});
    } else if (std::isdigit(static_cast<unsigned char>(c))) {
      std::size_t start = i;
      while (i < text.size() && (std::isalnum(static_cast<unsigned char>(text[i])) || text[i] == '\'' || text[i] == '_'))
        ++i;
      words.push_back({text.substr(start, i - start), line});
    } else {
      words.push_back({std::string(1, c), line});
      ++i;
    }
  }
  return words;
}

class VerilogReader {
 public:
  VerilogReader(std::vector<Word> words, std::string path) : words_(std::move(words)), path_(std::move(path)) {}

  VerilogModule read() {
    VerilogModule module;
    module.source = path_;
    if (done()) throw ParasiticsError(path_ + ": no module");
    expect("module");
    module.name = identifier("a module name");
    if (peek() == "#") fail("module parameters are not supported");

    std::vector<std::string> port_order;
    std::map<std::string, char> directions;
    if (accept("(")) {
      if (!accept(")")) {
        if (direction_word(peek())) {
          char direction = 0;
          do {
            if (direction_word(peek())) {
              direction = direction_of(take().text);
              skip_net_type();
              skip_range();
            }
            std::string port = identifier("a port name");
            port_order.push_back(port);
            directions[port] = direction;
          } while (accept(","));
        } else {
          do port_order.push_back(identifier("a port name"));
          while (accept(","));
        }
        expect(")");
      }
    }
    expect(";");

    while (true) {
      if (done()) fail("no endmodule");
      const std::string &word = peek();
      if (word == "endmodule") {
        take();
        break;
      }
      if (direction_word(word)) {
        char direction = direction_of(take().text);
        skip_net_type();
        skip_range();
        do {
          Word port = done() ? Word{} : words_[next_];
          identifier("a port name");
          if (std::find(port_order.begin(), port_order.end(), port.text) == port_order.end())
            fail_at(port, port.text + " is declared " + std::string(1, direction) + " but is not a port of " + module.name);
          if (directions.count(port.text) && directions[port.text] != 0)
            fail_at(port, "port " + port.text + " declared twice");
          directions[port.text] = direction;
        } while (accept(","));
        expect(";");
      } else if (word == "wire" || word == "tri" || word == "supply0" || word == "supply1") {
        take();
        skip_range();
        do identifier("a net name");
        while (accept(","));
        expect(";");
      } else if (word == "assign") {
        take();
        do {
          std::string left = net_reference();
          expect("=");
          std::string right = net_reference();
          if (peek() != "," && peek() != ";") fail("only an assign of one net to another is supported");
          module.assigns.emplace_back(left, right);
        } while (accept(","));
        expect(";");
      } else if (identifier_start(word[0]) || word[0] == '\\') {
        read_instance(module);
      } else {
        fail("unexpected '" + word + "'");
      }
    }
    if (!done()) fail("more than one module, this reader takes one module a file");

    for (const std::string &port : port_order) {
      auto direction = directions.find(port);
      if (direction == directions.end() || direction->second == 0)
        throw ParasiticsError(path_ + ": port " + port + " of " + module.name + " has no direction");
      module.ports.emplace_back(port, direction->second);
    }
    return module;
  }

 private:
  bool done() const { return next_ >= words_.size(); }
  const std::string &peek() const {
    if (done()) throw ParasiticsError(path_ + ": ends inside a statement");
    return words_[next_].text;
  }
  Word take() {
    peek();
    return words_[next_++];
  }
  bool accept(const std::string &text) {
    if (done() || words_[next_].text != text) return false;
    ++next_;
    return true;
  }
  [[noreturn]] void fail_at(const Word &word, const std::string &message) const {
    throw ParasiticsError(path_ + ":" + std::to_string(word.line) + ": " + message);
  }
  [[noreturn]] void fail(const std::string &message) const {
    fail_at(done() ? (words_.empty() ? Word{"", 1} : words_.back()) : words_[next_], message);
  }
  void expect(const std::string &text) {
    if (done() || words_[next_].text != text) fail("expected '" + text + "'" + (done() ? "" : " before '" + peek() + "'"));
    ++next_;
  }
  std::string identifier(const std::string &what) {
    if (done()) fail("expected " + what);
    const std::string &word = peek();
    if (!(identifier_start(word[0]) || word[0] == '\\') || reserved(word)) fail("expected " + what + ", not '" + word + "'");
    return take().text;
  }
  static bool reserved(const std::string &word) {
    static const std::set<std::string> words = {"module", "endmodule", "input", "output", "inout", "wire", "assign",
                                                "reg", "tri", "supply0", "supply1"};
    return words.count(word) > 0;
  }
  static bool direction_word(const std::string &word) {
    return word == "input" || word == "output" || word == "inout";
  }
  static char direction_of(const std::string &word) { return word == "input" ? 'I' : word == "output" ? 'O' : 'B'; }
  void skip_net_type() {
    if (!done() && (peek() == "wire" || peek() == "reg" || peek() == "tri")) take();
  }
  void skip_range() {
    if (!accept("[")) return;
    while (!accept("]")) {
      if (done()) fail("unclosed range");
      take();
    }
  }

  // a net, or one bit of a bus
  std::string net_reference() {
    if (!done() && peek() == "{") fail("concatenations are not supported");
    std::string net = identifier("a net name");
    if (accept("[")) {
      Word bit = take();
      if (!std::all_of(bit.text.begin(), bit.text.end(), [](char c) { return c >= '0' && c <= '9'; }))
        fail_at(bit, "only a single bit select of " + net + " is supported");
      net += "[" + bit.text + "]";
      expect("]");
    }
    return net;
  }

  void read_instance(VerilogModule &module) {
    Word cell = take();
    if (reserved(cell.text)) fail_at(cell, "'" + cell.text + "' is not supported by this reader");
    if (peek() == "#") fail("parameter overrides of " + cell.text + " are not supported");
    Word instance = take();
    if (!(identifier_start(instance.text[0]) || instance.text[0] == '\\') || reserved(instance.text))
      fail_at(instance, "'" + cell.text + " " + instance.text + "' is not an instance");
    if (module.instances.count(instance.text)) fail_at(instance, "instance " + instance.text + " twice");
    expect("(");

    std::map<std::string, std::string> connections;
    if (!accept(")")) {
      do {
        if (peek() != ".") fail("instance " + instance.text + ": positional connections are not supported, use .PIN(net)");
        take();
        Word pin = take();
        if (!(identifier_start(pin.text[0]) || pin.text[0] == '\\')) fail_at(pin, "garbled pin name '" + pin.text + "'");
        expect("(");
        std::string net;
        if (!accept(")")) {
          net = net_reference();
          expect(")");
        }
        if (!connections.emplace(pin.text, net).second) fail_at(pin, "instance " + instance.text + ": pin " + pin.text + " twice");
      } while (accept(","));
      expect(")");
    }
    expect(";");
    module.instances[instance.text] = {cell.text, connections};
  }

  std::vector<Word> words_;
  std::string path_;
  std::size_t next_ = 0;
};

}  // namespace

VerilogModule read_structural_verilog(const std::string &path) {
  std::string text;
  try {
    text = deck::read_text(path);
  } catch (const deck::DeckError &error) {
    throw ParasiticsError(error.what());
  }
  return VerilogReader(verilog_words(text, path), path).read();
}

void check_pins(const std::vector<RcNet> &nets, const VerilogModule &module) {
  std::string source = (module.source.empty() ? "module " : module.source + ": module ") + module.name;

  // nets joined by assign statements
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string &)> root = [&](const std::string &net) -> std::string {
    auto found = parent.find(net);
    if (found == parent.end() || found->second == net) return net;
    return found->second = root(found->second);
  };
  for (const auto &[left, right] : module.assigns) {
    std::string a = root(left), b = root(right);
    if (a != b) parent[a] = b;
  }
  auto same = [&](const std::string &a, const std::string &b) { return root(a) == root(b); };

  for (const RcNet &net : nets) {
    std::set<std::string> pins;
    for (const auto &[pin, direction] : net.pins) {
      pins.insert(pin);
      auto colon = pin.rfind(':');
      if (colon == std::string::npos) {
        auto port = std::find_if(module.ports.begin(), module.ports.end(),
                                 [&](const auto &entry) { return entry.first == pin; });
        if (port == module.ports.end())
          throw ParasiticsError(source + " has no port " + pin + " (net " + net.name + " in the SPEF)");
        if (!same(pin, net.name))
          throw ParasiticsError(source + ": port " + pin + " is not joined to net " + net.name +
                                " in the Verilog but is on it in the SPEF");
        if (port->second != direction)
          throw ParasiticsError(source + ": port " + pin + " is " + std::string(1, port->second) +
                                " in the Verilog but " + std::string(1, direction) + " on net " + net.name +
                                " in the SPEF");
        continue;
      }

      std::string instance_name = pin.substr(0, colon), pin_name = pin.substr(colon + 1);
      auto instance = module.instances.find(instance_name);
      if (instance == module.instances.end())
        throw ParasiticsError(source + " has no instance " + instance_name + " (pin " + pin + " of net " + net.name +
                              " in the SPEF)");
      const auto &[cell, connections] = instance->second;
      auto connection = connections.find(pin_name);
      if (connection == connections.end())
        throw ParasiticsError(source + ": instance " + instance_name + " (" + cell + ") has no pin " + pin_name +
                              " (pin " + pin + " of net " + net.name + " in the SPEF)");
      if (connection->second.empty() || !same(connection->second, net.name))
        throw ParasiticsError(source + ": pin " + pin + " is on net " +
                              (connection->second.empty() ? "(none)" : connection->second) +
                              " in the Verilog but on net " + net.name + " in the SPEF");
    }

    for (const auto &[instance_name, instance] : module.instances)
      for (const auto &[pin_name, connected] : instance.second)
        if (!connected.empty() && same(connected, net.name) && !pins.count(instance_name + ":" + pin_name))
          throw ParasiticsError(source + ": pin " + instance_name + ":" + pin_name + " is on net " + net.name +
                                " in the Verilog but missing from its *CONN in the SPEF");
    for (const auto &[port, direction] : module.ports)
      if (same(port, net.name) && !pins.count(port))
        throw ParasiticsError(source + ": port " + port + " is on net " + net.name +
                              " in the Verilog but missing from its *CONN in the SPEF");
  }
}

}  // namespace sm::parasitics
