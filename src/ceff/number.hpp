#pragma once

#include <sstream>
#include <string>

namespace sm::ceff {

// a value in messages, to nine significant digits
inline std::string number(double value) {
  std::ostringstream text;
  text.precision(9);
  text << value;
  return text.str();
}

}  // namespace sm::ceff
