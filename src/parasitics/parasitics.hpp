#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

namespace sm::parasitics {

struct ParasiticsError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// technology LEF

struct Technology {
  double rpersq = 0;           // ohm/square
  double cpersqdist = 0;       // pF/um^2
  double edgecapacitance = 0;  // pF/um
};

// the ROUTING layers of a technology LEF by name. UNITS must hold CAPACITANCE PICOFARADS 1 and RESISTANCE
// OHMS 1, and every routing layer must state RESISTANCE RPERSQ (above zero), CAPACITANCE CPERSQDIST and
// EDGECAPACITANCE (zero or above). Anything else throws naming the file and line or layer.
std::map<std::string, Technology> read_technology_lef(const std::string &path);

// routes
//
// A route file is TOML. Its [technology] table gives the technology LEF of each corner, as a path that may hold
// $NAME or ${NAME} (expanded from the environment when the nets are built) and is taken relative to the route
// file's folder unless it is absolute after expansion.
//
// Each routed net is one [[net]] table with these keys:
//
// | key | type | meaning |
// |---|---|---|
// | name | string | the net's name in the structural Verilog |
// | driver | string | the driving node, an instance pin (u_inv:Y) or a top port (A) |
// | segment | array of tables | the wires, at least one |
// | load | array of tables | extra grounded capacitance, optional |
//
// Every [[net.segment]] is a straight wire between two nodes:
//
// | key | type | meaning |
// |---|---|---|
// | from, to | string | the wire's ends |
// | layer | string | a routing layer of the technology LEF |
// | length_um, width_um | number | above zero |
// | sections | integer | the wire as that many equal RC sections, 1 or more (default 1) |
//
// Every [[net.load]] adds capacitance_ff (a number, zero or above) at the segment end named by node.
//
// A node is an instance pin INSTANCE:PIN, a top port (a name without a colon) or an internal node NET:K, where NET
// is the net's own name and K is a number. The segments of a net must form a tree that holds the driver, so a
// loop, a node that no path joins to the driver or an internal node named after another net throws, as does a
// missing or unknown key or a value of the wrong type. Every error names the file and the net.
//
// A segment of length L and width W on a layer has R = RPERSQ L / W and C = CPERSQDIST L W + 2 EDGECAPACITANCE L.
// Its n sections are pi sections of R/n and C/n each, with C/2n at both ends. The n - 1 nodes inside a segment are
// named NET:K, numbered on from the largest K that the net's segments name, in segment order and from the end
// nearer the driver.

struct Segment {
  std::string from, to, layer;
  double length_um = 0, width_um = 0;
  int sections = 1;
};

struct Load {
  std::string node;
  double capacitance_ff = 0;
};

struct RouteNet {
  std::string name, driver;
  std::vector<Segment> segments;
  std::vector<Load> loads;
};

struct Routes {
  std::string source;                                 // the route file, for messages and relative paths
  std::map<std::string, std::string> technology;      // corner -> technology LEF, as written
  std::vector<RouteNet> nets;
};

Routes read_routes(const std::string &path);

// RC networks

struct RcNet {
  std::string name, driver;
  std::map<std::string, double> capacitance;                            // node -> pF
  std::vector<std::tuple<std::string, std::string, double>> resistors;  // node, node, kOhm
  std::vector<std::pair<std::string, char>> pins;  // node and I, O or B; a node without a colon is a top port
  double total_pf = 0;    // from routes: the sum of node capacitances; from a SPEF: as its *D_NET states
  double total_kohm = 0;  // the sum of resistances
};

// the routed nets at one corner, from that corner's technology LEF. The driver is listed first among the pins, as
// O for an instance pin and I for a top port; every other instance pin is an input and every other port an output.
std::vector<RcNet> build_nets(const Routes &routes, const std::string &corner);

// SPEF

// IEEE 1481 SPEF in fF and ohm with 12 significant digits. A *P pin must be one of the ports with the same
// direction, and every node of a net must be one of its pins or NET:K, else it throws.
std::string write_spef(const std::vector<RcNet> &nets, const std::vector<std::pair<std::string, char>> &ports,
                       const std::string &corner, const std::string &design = "sampledmacro");

// the *D_NET nets of a SPEF file, in pF and kOhm. The driver is the first *I pin with direction O, or else the
// first *P port with direction I. *NAME_MAP, a coupling capacitance, a triplet value, a *DELIMITER other than :,
// *R_NET, *INDUC and any unknown keyword throw, as do a garbled number, a negative value and a node that is neither
// a *CONN pin of its net nor NET:K. Every error names the file and line.
std::vector<RcNet> read_spef(const std::string &path);

// one line for each routed net whose total capacitance or resistance in the SPEF differs from the routes by more
// than the tolerance (relative to the routes), and for each net found on one side only
std::vector<std::string> compare_totals(const std::vector<RcNet> &routes_nets, const std::vector<RcNet> &spef_nets,
                                        double tolerance);

// structural Verilog

struct VerilogModule {
  std::string source;
  std::string name;
  std::vector<std::pair<std::string, char>> ports;  // name and I, O or B, in port order
  std::map<std::string, std::pair<std::string, std::map<std::string, std::string>>> instances;  // name -> cell, pin -> net
  std::vector<std::pair<std::string, std::string>> assigns;  // assign left = right, both single nets
};

// one module of ports, declarations, instances with named connections (.PIN(net)) and assigns of one net to
// another; expressions, positional connections, parameters and other constructs throw naming the file and line
VerilogModule read_structural_verilog(const std::string &path);

// throws naming the first pin of a SPEF net that does not fit the Verilog: a port that the module lacks, whose
// direction differs or that no assign joins to the net, an instance or an instance pin that the module lacks, an
// instance pin on another net in the Verilog, or a pin of the net in the Verilog that the *CONN lacks. Nets joined
// by assign statements count as one net.
void check_pins(const std::vector<RcNet> &nets, const VerilogModule &module);

}  // namespace sm::parasitics
