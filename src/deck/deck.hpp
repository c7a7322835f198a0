#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace sm::deck {

struct DeckError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

std::string read_text(const std::string &path);  // throws DeckError naming a missing file

// writes the whole file under a temporary name and renames it, so that no reader sees half of it;
// makes the folder
void write_text(const std::string &path, const std::string &text);

// $PDK_ROOT; unset or empty throws
std::string pdk_root();

// expands $NAME and ${NAME} from the environment; an unset name throws
std::string expand_environment(const std::string &text);

// the .param and .include lines of one section of sky130.lib.spice, with absolute paths,
// so that ngspice loads the files directly instead of through its slow .lib handling
std::string model_lines(const std::string &combined_library, const std::string &section);

// {name} fields of a template; a field without a value or a value never used throws
std::string fill(const std::string &text, const std::map<std::string, std::string> &fields);

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
};

// the .subckt line of NAME in a netlist, continuation lines joined; throws when absent
Subckt find_subckt(const std::string &netlist_path, const std::string &name);

std::string format_number(double value);  // ngspice-readable, 6 significant digits or more

}  // namespace sm::deck
