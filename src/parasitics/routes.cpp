#include "parasitics/parasitics.hpp"

#include <algorithm>
#include <cctype>
#include <climits>
#include <cmath>
#include <deque>
#include <filesystem>
#include <set>

#include <toml++/toml.hpp>

#include "deck/deck.hpp"

namespace fs = std::filesystem;

namespace sm::parasitics {

namespace {

enum class NodeKind { pin, port, internal };

bool all_digits(const std::string &text) {
  return !text.empty() && std::all_of(text.begin(), text.end(), [](char c) { return c >= '0' && c <= '9'; });
}

NodeKind node_kind(const std::string &node, const std::string &net, const std::set<std::string> &net_names,
                   const std::string &where) {
  if (node.empty()) throw ParasiticsError(where + ": empty node name");
  if (std::any_of(node.begin(), node.end(), [](char c) { return std::isspace(static_cast<unsigned char>(c)); }))
    throw ParasiticsError(where + ": node '" + node + "' holds a space");
  auto colon = node.rfind(':');
  if (colon == std::string::npos) return NodeKind::port;

  std::string prefix = node.substr(0, colon), suffix = node.substr(colon + 1);
  if (prefix.empty() || suffix.empty()) throw ParasiticsError(where + ": malformed node '" + node + "'");
  if (all_digits(suffix)) {
    if (suffix.size() > 9) throw ParasiticsError(where + ": node " + node + " has a number of more than 9 digits");
    if (prefix == net) return NodeKind::internal;
    if (net_names.count(prefix)) throw ParasiticsError(where + ": node " + node + " is an internal node of net " + prefix);
  }
  return NodeKind::pin;
}

// the segments of a net as a tree hung from the driver
struct Tree {
  std::map<std::string, int> depth;  // node -> segments from the driver
  std::vector<std::string> order;    // nodes in order of first mention
  long largest_internal = 0;
};

Tree net_tree(const RouteNet &net, const std::set<std::string> &net_names, const std::string &where) {
  if (net.segments.empty()) throw ParasiticsError(where + ": no segment");

  Tree tree;
  std::map<std::string, std::string> parent;  // union-find
  auto root = [&](std::string node) {
    while (parent[node] != node) node = parent[node];
    return node;
  };
  auto add = [&](const std::string &node, const std::string &segment_where) {
    NodeKind kind = node_kind(node, net.name, net_names, segment_where);
    if (kind == NodeKind::internal)
      tree.largest_internal = std::max(tree.largest_internal, std::stol(node.substr(node.rfind(':') + 1)));
    if (parent.count(node)) return;
    parent[node] = node;
    tree.order.push_back(node);
  };

  std::map<std::string, std::vector<std::string>> neighbours;
  for (std::size_t i = 0; i < net.segments.size(); ++i) {
    const Segment &segment = net.segments[i];
    std::string segment_where = where + ", segment " + std::to_string(i + 1);
    add(segment.from, segment_where);
    add(segment.to, segment_where);
    if (segment.from == segment.to)
      throw ParasiticsError(segment_where + ": joins " + segment.from + " to itself, a loop");
    std::string a = root(segment.from), b = root(segment.to);
    if (a == b)
      throw ParasiticsError(segment_where + ": " + segment.from + " to " + segment.to +
                            " closes a loop, the segments must form a tree");
    parent[a] = b;
    neighbours[segment.from].push_back(segment.to);
    neighbours[segment.to].push_back(segment.from);
  }

  if (!parent.count(net.driver)) throw ParasiticsError(where + ": driver " + net.driver + " is on no segment");
  if (node_kind(net.driver, net.name, net_names, where) == NodeKind::internal)
    throw ParasiticsError(where + ": driver " + net.driver + " is an internal node, not a pin or port");
  std::string driver_root = root(net.driver);
  for (const std::string &node : tree.order)
    if (root(node) != driver_root)
      throw ParasiticsError(where + ": node " + node + " is not connected to the driver " + net.driver);

  std::deque<std::string> queue{net.driver};
  tree.depth[net.driver] = 0;
  while (!queue.empty()) {
    std::string node = queue.front();
    queue.pop_front();
    for (const std::string &next : neighbours[node])
      if (!tree.depth.count(next)) {
        tree.depth[next] = tree.depth[node] + 1;
        queue.push_back(next);
      }
  }

  for (const Load &load : net.loads) {
    if (!tree.depth.count(load.node)) throw ParasiticsError(where + ": load node " + load.node + " is on no segment");
    if (!(load.capacitance_ff >= 0) || !std::isfinite(load.capacitance_ff))
      throw ParasiticsError(where + ": load at " + load.node + " must be finite and zero or above");
  }
  for (std::size_t i = 0; i < net.segments.size(); ++i) {
    const Segment &segment = net.segments[i];
    std::string segment_where = where + ", segment " + std::to_string(i + 1);
    if (!(segment.length_um > 0) || !std::isfinite(segment.length_um))
      throw ParasiticsError(segment_where + ": length_um must be finite and above zero");
    if (!(segment.width_um > 0) || !std::isfinite(segment.width_um))
      throw ParasiticsError(segment_where + ": width_um must be finite and above zero");
    if (segment.sections < 1) throw ParasiticsError(segment_where + ": sections must be 1 or more");
  }
  return tree;
}

std::set<std::string> names_of(const std::vector<RouteNet> &nets, const std::string &source) {
  std::set<std::string> names;
  for (const RouteNet &net : nets) {
    if (net.name.empty()) throw ParasiticsError(source + ": a net without a name");
    if (!names.insert(net.name).second) throw ParasiticsError(source + ": net " + net.name + " twice");
  }
  return names;
}

// toml helpers

void only_keys(const toml::table &table, const std::set<std::string> &keys, const std::string &where) {
  for (const auto &[key, node] : table)
    if (!keys.count(std::string(key.str()))) throw ParasiticsError(where + ": unknown key " + std::string(key.str()));
}

std::string text_key(const toml::table &table, const std::string &key, const std::string &where) {
  auto value = table[key].value<std::string>();
  if (!table[key].is_string() || !value) throw ParasiticsError(where + ": missing or mistyped key " + key + " (a string)");
  return *value;
}

double number_key(const toml::table &table, const std::string &key, const std::string &where) {
  const toml::node *node = table.get(key);
  if (!node || !(node->is_floating_point() || node->is_integer()))
    throw ParasiticsError(where + ": missing or mistyped key " + key + " (a number)");
  return node->is_integer() ? static_cast<double>(*node->value<int64_t>()) : *node->value<double>();
}

const toml::array *tables_key(const toml::table &table, const std::string &key, const std::string &where,
                              bool required) {
  const toml::node *node = table.get(key);
  if (!node) {
    if (required) throw ParasiticsError(where + ": missing [[" + key + "]] tables");
    return nullptr;
  }
  const toml::array *array = node->as_array();
  if (!array || !array->is_array_of_tables()) throw ParasiticsError(where + ": " + key + " must be an array of tables");
  return array;
}

}  // namespace

Routes read_routes(const std::string &path) {
  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error &error) {
    throw ParasiticsError(path + ":" + std::to_string(error.source().begin.line) + ": " +
                          std::string(error.description()));
  }

  Routes routes;
  routes.source = path;
  only_keys(root, {"technology", "net"}, path);

  const toml::table *technology = root["technology"].as_table();
  if (!technology || technology->empty()) throw ParasiticsError(path + ": no [technology] table of corners");
  for (const auto &[corner, node] : *technology) {
    auto lef = node.value<std::string>();
    if (!node.is_string() || !lef || lef->empty())
      throw ParasiticsError(path + ": [technology] " + std::string(corner.str()) + " must be a path");
    routes.technology[std::string(corner.str())] = *lef;
  }

  const toml::array *nets = tables_key(root, "net", path, true);
  for (std::size_t n = 0; n < nets->size(); ++n) {
    const toml::table &table = *nets->get(n)->as_table();
    RouteNet net;
    std::string where = path + ": net " + std::to_string(n + 1);
    net.name = text_key(table, "name", where);
    where = path + ": net " + net.name;
    only_keys(table, {"name", "driver", "segment", "load"}, where);
    net.driver = text_key(table, "driver", where);

    const toml::array *segments = tables_key(table, "segment", where, true);
    for (std::size_t s = 0; s < segments->size(); ++s) {
      const toml::table &item = *segments->get(s)->as_table();
      std::string segment_where = where + ", segment " + std::to_string(s + 1);
      only_keys(item, {"from", "to", "layer", "length_um", "width_um", "sections"}, segment_where);
      Segment segment;
      segment.from = text_key(item, "from", segment_where);
      segment.to = text_key(item, "to", segment_where);
      segment.layer = text_key(item, "layer", segment_where);
      segment.length_um = number_key(item, "length_um", segment_where);
      segment.width_um = number_key(item, "width_um", segment_where);
      if (const toml::node *sections = item.get("sections")) {
        auto count = sections->value<int64_t>();
        if (!sections->is_integer() || !count || *count < 1 || *count > INT_MAX)
          throw ParasiticsError(segment_where + ": sections must be an integer of 1 or more");
        segment.sections = static_cast<int>(*count);
      }
      net.segments.push_back(segment);
    }

    if (const toml::array *loads = tables_key(table, "load", where, false)) {
      for (std::size_t l = 0; l < loads->size(); ++l) {
        const toml::table &item = *loads->get(l)->as_table();
        std::string load_where = where + ", load " + std::to_string(l + 1);
        only_keys(item, {"node", "capacitance_ff"}, load_where);
        net.loads.push_back({text_key(item, "node", load_where), number_key(item, "capacitance_ff", load_where)});
      }
    }
    routes.nets.push_back(net);
  }

  auto names = names_of(routes.nets, path);
  for (const RouteNet &net : routes.nets) net_tree(net, names, path + ": net " + net.name);
  return routes;
}

std::vector<RcNet> build_nets(const Routes &routes, const std::string &corner) {
  std::string source = routes.source.empty() ? "routes" : routes.source;
  auto lef = routes.technology.find(corner);
  if (lef == routes.technology.end())
    throw ParasiticsError(source + ": no technology LEF for corner " + corner + " in [technology]");

  std::string lef_path;
  std::map<std::string, Technology> layers;
  try {
    lef_path = deck::expand_environment(lef->second);
    if (fs::path(lef_path).is_relative() && !routes.source.empty())
      lef_path = (fs::path(routes.source).parent_path() / lef_path).string();
    layers = read_technology_lef(lef_path);
  } catch (const std::runtime_error &error) {
    throw ParasiticsError(source + ": corner " + corner + ": " + error.what());
  }

  auto names = names_of(routes.nets, source);
  std::vector<RcNet> nets;
  for (const RouteNet &route : routes.nets) {
    std::string where = source + ": net " + route.name;
    Tree tree = net_tree(route, names, where);

    RcNet net;
    net.name = route.name;
    net.driver = route.driver;
    auto is_port = [](const std::string &node) { return node.find(':') == std::string::npos; };
    net.pins.emplace_back(route.driver, is_port(route.driver) ? 'I' : 'O');
    for (const std::string &node : tree.order) {
      if (node == route.driver || node_kind(node, route.name, names, where) == NodeKind::internal) continue;
      net.pins.emplace_back(node, is_port(node) ? 'O' : 'I');
    }

    long next_internal = tree.largest_internal + 1;
    for (std::size_t i = 0; i < route.segments.size(); ++i) {
      const Segment &segment = route.segments[i];
      auto layer = layers.find(segment.layer);
      if (layer == layers.end())
        throw ParasiticsError(where + ", segment " + std::to_string(i + 1) + ": layer " + segment.layer +
                              " is not a routing layer of " + lef_path);

      const Technology &technology = layer->second;
      double resistance_kohm = technology.rpersq * segment.length_um / segment.width_um / 1000.0;
      double capacitance_pf = technology.cpersqdist * segment.length_um * segment.width_um +
                              technology.edgecapacitance * 2.0 * segment.length_um;

      bool forward = tree.depth.at(segment.from) < tree.depth.at(segment.to);
      std::vector<std::string> nodes{forward ? segment.from : segment.to};
      for (int k = 1; k < segment.sections; ++k) nodes.push_back(route.name + ":" + std::to_string(next_internal++));
      nodes.push_back(forward ? segment.to : segment.from);

      double section_kohm = resistance_kohm / segment.sections;
      double section_pf = capacitance_pf / segment.sections;
      for (std::size_t k = 0; k + 1 < nodes.size(); ++k) {
        net.capacitance[nodes[k]] += section_pf / 2;
        net.capacitance[nodes[k + 1]] += section_pf / 2;
        net.resistors.emplace_back(nodes[k], nodes[k + 1], section_kohm);
      }
    }

    for (const Load &load : route.loads) net.capacitance[load.node] += load.capacitance_ff / 1000.0;

    for (const auto &[node, value] : net.capacitance) net.total_pf += value;
    for (const auto &resistor : net.resistors) net.total_kohm += std::get<2>(resistor);
    nets.push_back(net);
  }
  return nets;
}

}  // namespace sm::parasitics
