#include "models/models.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <initializer_list>
#include <sstream>
#include <utility>

#include <Eigen/Dense>

namespace sm::models {

namespace {

std::string number(double value, int digits = 9) {
  std::ostringstream text;
  text.precision(digits);
  text << value;
  return text.str();
}

// every digit, so that two solutions close to the bound print apart
std::string describe(const TwoPoint &model) {
  return "a1 = " + number(model.a1, 17) + " ns/pF, a2 = " + number(model.a2, 17) + " ns";
}

std::string describe(const FourPoint &model) {
  return "k1 = " + number(model.k1, 17) + " ns, k2 = " + number(model.k2, 17) + " ns/pF, k3 = " +
         number(model.k3, 17) + ", k4 = " + number(model.k4, 17) + " 1/pF";
}

void require_finite(std::initializer_list<double> numbers, const std::string &where) {
  for (double value : numbers)
    if (!std::isfinite(value)) throw ModelError(where + ": a point of the fit is not finite");
}

void require_increasing(double low, double high, const std::string &axis, const std::string &unit,
                        const std::string &where) {
  if (!(high > low))
    throw ModelError(where + ": the " + axis + "s " + number(low, 17) + " and " + number(high, 17) + " " + unit +
                     " are equal or not increasing");
}

double largest_magnitude(std::initializer_list<double> values) {
  double largest = 0.0;
  for (double value : values) largest = std::max(largest, std::abs(value));
  return largest;
}

double relative(double difference, double scale) { return scale > 0.0 ? difference / scale : difference; }


void check_table(const table::Table &table, const std::string &where) {
  check_axis(table.index_1, "index_1", where);
  check_axis(table.index_2, "index_2", where);
  if (table.values.size() != table.index_1.size() * table.index_2.size())
    throw ModelError(where + ": " + std::to_string(table.values.size()) + " values for a " +
                     std::to_string(table.index_1.size()) + " by " + std::to_string(table.index_2.size()) + " table");
  for (std::size_t i = 0; i < table.index_1.size(); ++i)
    for (std::size_t j = 0; j < table.index_2.size(); ++j)
      if (!std::isfinite(table.at(i, j)))
        throw ModelError(where + ": the value at slew " + number(table.index_1[i]) + " ns, load " +
                         number(table.index_2[j]) + " pF is not finite");
}

const Fit &find_fit(const TableFits &fits, const std::string &model, std::size_t slew_index, std::size_t load_index) {
  for (const Fit &fit : fits.fits)
    if (fit.model == model && fit.slew_index == slew_index && fit.load_index == load_index) return fit;
  throw ModelError("no " + model + " fit at slew index " + std::to_string(slew_index) + ", load index " +
                   std::to_string(load_index));
}

std::string attribute_text(const liberty::Group &group, const std::string &name) {
  const liberty::Attribute *attribute = group.attribute(name);
  if (!attribute || attribute->values.empty()) return "";
  return attribute->values[0];
}

std::string lower(std::string text) {
  for (char &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string trim(const std::string &text) {
  std::size_t first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  std::size_t last = text.find_last_not_of(" \t");
  return text.substr(first, last - first + 1);
}

// a unit such as "1ns" or (1, pf) is exactly one of the wanted unit
bool is_one(const std::string &text) {
  try {
    std::vector<double> numbers = liberty::parse_numbers(text);
    return numbers.size() == 1 && numbers[0] == 1.0;
  } catch (const liberty::LibertyError &) {
    return false;
  }
}

void check_units(const liberty::Group &library, const std::string &label) {
  const liberty::Attribute *time_unit = library.attribute("time_unit");
  if (!time_unit || time_unit->values.size() != 1) throw ModelError(label + ": no time_unit");
  std::string time = trim(time_unit->values[0]);
  std::size_t unit_start = time.find_first_of("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ");
  if (unit_start == std::string::npos || lower(trim(time.substr(unit_start))) != "ns" ||
      !is_one(time.substr(0, unit_start)))
    throw ModelError(label + ": time_unit at line " + std::to_string(time_unit->line) + " is " + time +
                     ", the models need 1ns");

  const liberty::Attribute *load_unit = library.attribute("capacitive_load_unit");
  if (!load_unit) throw ModelError(label + ": no capacitive_load_unit");
  if (load_unit->values.size() != 2 || !is_one(load_unit->values[0]) || lower(trim(load_unit->values[1])) != "pf") {
    std::string given;
    for (const auto &value : load_unit->values) given += (given.empty() ? "" : ", ") + value;
    throw ModelError(label + ": capacitive_load_unit at line " + std::to_string(load_unit->line) + " is (" + given +
                     "), the models need (1, pf)");
  }
}

bool is_constraint(const std::string &timing_type) {
  for (const char *prefix : {"setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_"})
    if (timing_type.rfind(prefix, 0) == 0) return true;
  return timing_type == "min_pulse_width" || timing_type == "minimum_period" ||
         timing_type == "min_clock_tree_path" || timing_type == "max_clock_tree_path";
}

std::string csv_field(const std::string &text) {
  if (text.find_first_of(",\"\n") == std::string::npos) return text;
  std::string quoted = "\"";
  for (char c : text) {
    if (c == '"') quoted += '"';
    quoted += c;
  }
  return quoted + "\"";
}

std::string csv_number(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

}  // namespace

std::size_t interval(const std::vector<double> &axis, double x) {
  auto above = std::upper_bound(axis.begin(), axis.end(), x);
  std::size_t upper = static_cast<std::size_t>(above - axis.begin());
  if (upper == 0) return 0;
  return std::min(upper - 1, axis.size() - 2);
}

void check_axis(const std::vector<double> &axis, const std::string &name, const std::string &where) {
  if (axis.size() < 2)
    throw ModelError(where + ": " + name + " has " + std::to_string(axis.size()) + " points, at least 2 are needed");
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i])) throw ModelError(where + ": " + name + " holds a value that is not finite");
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw ModelError(where + ": " + name + " is not strictly increasing at " + number(axis[i]));
  }
}

// closed forms

TwoPoint two_point(double c1, double t1, double c2, double t2, const std::string &where) {
  require_finite({c1, t1, c2, t2}, where);
  require_increasing(c1, c2, "load", "pF", where);

  TwoPoint closed;
  closed.a1 = (t2 - t1) / (c2 - c1);
  closed.a2 = (t1 * c2 - t2 * c1) / (c2 - c1);
  return checked(closed, c1, t1, c2, t2, where);
}

FourPoint four_point(double c1, double c2, double s1, double s2, double d1, double d2, double d3, double d4,
                     const std::string &where) {
  require_finite({c1, c2, s1, s2, d1, d2, d3, d4}, where);
  require_increasing(c1, c2, "load", "pF", where);
  require_increasing(s1, s2, "slew", "ns", where);

  double w = (c2 - c1) * (s2 - s1);
  FourPoint closed;
  closed.k1 = (d1 * c2 * s2 - d2 * c1 * s2 - d3 * c2 * s1 + d4 * c1 * s1) / w;
  closed.k2 = (d2 * s2 - d1 * s2 + d3 * s1 - d4 * s1) / w;
  closed.k3 = (d3 * c2 - d1 * c2 + d2 * c1 - d4 * c1) / w;
  closed.k4 = (d1 - d2 - d3 + d4) / w;
  return checked(closed, c1, c2, s1, s2, d1, d2, d3, d4, where);
}

// eigen solutions

TwoPoint two_point_least_squares(double c1, double t1, double c2, double t2) {
  Eigen::Matrix2d a;
  a << c1, 1.0,  //
      c2, 1.0;
  Eigen::Vector2d b(t1, t2);
  Eigen::Vector2d x = a.colPivHouseholderQr().solve(b);
  return {x(0), x(1)};
}

FourPoint four_point_least_squares(double c1, double c2, double s1, double s2, double d1, double d2, double d3,
                                   double d4) {
  Eigen::Matrix4d a;
  a << 1.0, c1, s1, s1 * c1,  //
      1.0, c2, s1, s1 * c2,   //
      1.0, c1, s2, s2 * c1,   //
      1.0, c2, s2, s2 * c2;
  Eigen::Vector4d b(d1, d2, d3, d4);
  Eigen::Vector4d x = a.colPivHouseholderQr().solve(b);
  return {x(0), x(1), x(2), x(3)};
}

double value(const TwoPoint &model, double load) { return model.a1 * load + model.a2; }

double value(const FourPoint &model, double slew, double load) {
  return model.k1 + model.k2 * load + model.k3 * slew + model.k4 * slew * load;
}

// cross-check

double cross_check(const TwoPoint &closed, double c1, double t1, double c2, double t2) {
  TwoPoint solved = two_point_least_squares(c1, t1, c2, t2);
  double difference = std::max(std::abs(value(closed, c1) - value(solved, c1)),
                               std::abs(value(closed, c2) - value(solved, c2)));
  return relative(difference, largest_magnitude({t1, t2}));
}

double cross_check(const FourPoint &closed, double c1, double c2, double s1, double s2, double d1, double d2,
                   double d3, double d4) {
  FourPoint solved = four_point_least_squares(c1, c2, s1, s2, d1, d2, d3, d4);
  double difference = 0.0;
  for (double slew : {s1, s2})
    for (double load : {c1, c2})
      difference = std::max(difference, std::abs(value(closed, slew, load) - value(solved, slew, load)));
  return relative(difference, largest_magnitude({d1, d2, d3, d4}));
}

TwoPoint checked(const TwoPoint &closed, double c1, double t1, double c2, double t2, const std::string &where) {
  double difference = cross_check(closed, c1, t1, c2, t2);

  // a NaN difference fails as well
  if (!(difference <= kCrossCheckBound))
    throw ModelError(where + ": two-point closed form and Eigen differ by " + number(difference) + " (bound " +
                     number(kCrossCheckBound) + "), closed form " + describe(closed) + ", Eigen " +
                     describe(two_point_least_squares(c1, t1, c2, t2)));
  return closed;
}

FourPoint checked(const FourPoint &closed, double c1, double c2, double s1, double s2, double d1, double d2,
                  double d3, double d4, const std::string &where) {
  double difference = cross_check(closed, c1, c2, s1, s2, d1, d2, d3, d4);
  if (!(difference <= kCrossCheckBound))
    throw ModelError(where + ": four-point closed form and Eigen differ by " + number(difference) + " (bound " +
                     number(kCrossCheckBound) + "), closed form " + describe(closed) + ", Eigen " +
                     describe(four_point_least_squares(c1, c2, s1, s2, d1, d2, d3, d4)));
  return closed;
}

// one table

TableFits fit_table(const table::Table &table, const std::string &where) {
  check_table(table, where);

  const std::vector<double> &slews = table.index_1;
  const std::vector<double> &loads = table.index_2;
  std::size_t last_slew = slews.size() - 1;
  std::size_t last_load = loads.size() - 1;
  TableFits result;
  result.slews = slews;
  result.loads = loads;

  auto at_slew = [&](std::size_t i) { return where + " at slew " + number(slews[i]) + " ns"; };
  auto in_cell = [&](std::size_t i, std::size_t j) {
    return where + " in the cell at slew " + number(slews[i]) + " ns, load " + number(loads[j]) + " pF";
  };

  // two-point over the whole load range
  for (std::size_t i = 0; i <= last_slew; ++i) {
    Fit fit;
    fit.model = "two_point";
    fit.slew_index = i;
    fit.slew_low = fit.slew_high = slews[i];
    fit.load_low = loads[0];
    fit.load_high = loads[last_load];
    fit.two = two_point(loads[0], table.at(i, 0), loads[last_load], table.at(i, last_load), at_slew(i));
    result.fits.push_back(fit);
  }

  // two-point on adjacent loads
  for (std::size_t i = 0; i <= last_slew; ++i) {
    for (std::size_t j = 0; j < last_load; ++j) {
      Fit fit;
      fit.model = "two_point_pair";
      fit.slew_index = i;
      fit.load_index = j;
      fit.slew_low = fit.slew_high = slews[i];
      fit.load_low = loads[j];
      fit.load_high = loads[j + 1];
      fit.two = two_point(loads[j], table.at(i, j), loads[j + 1], table.at(i, j + 1), in_cell(i, j));
      result.fits.push_back(fit);
    }
  }

  // four-point on the corners
  Fit whole;
  whole.model = "four_point";
  whole.slew_low = slews[0];
  whole.slew_high = slews[last_slew];
  whole.load_low = loads[0];
  whole.load_high = loads[last_load];
  whole.four = four_point(loads[0], loads[last_load], slews[0], slews[last_slew], table.at(0, 0),
                          table.at(0, last_load), table.at(last_slew, 0), table.at(last_slew, last_load),
                          where + " on the corners");
  result.fits.push_back(whole);

  // four-point on each cell
  for (std::size_t i = 0; i < last_slew; ++i) {
    for (std::size_t j = 0; j < last_load; ++j) {
      Fit fit;
      fit.model = "four_point_cell";
      fit.slew_index = i;
      fit.load_index = j;
      fit.slew_low = slews[i];
      fit.slew_high = slews[i + 1];
      fit.load_low = loads[j];
      fit.load_high = loads[j + 1];
      fit.four = four_point(loads[j], loads[j + 1], slews[i], slews[i + 1], table.at(i, j), table.at(i, j + 1),
                            table.at(i + 1, j), table.at(i + 1, j + 1), in_cell(i, j));
      result.fits.push_back(fit);
    }
  }

  // whole-range fits at the points they did not use
  for (std::size_t i = 0; i <= last_slew; ++i) {
    const TwoPoint &line = result.fits[i].two;
    for (std::size_t j = 1; j < last_load; ++j)
      result.errors.push_back({"two_point", slews[i], loads[j], value(line, loads[j]), table.at(i, j)});
  }
  for (std::size_t i = 0; i <= last_slew; ++i) {
    for (std::size_t j = 0; j <= last_load; ++j) {
      bool corner = (i == 0 || i == last_slew) && (j == 0 || j == last_load);
      if (corner) continue;
      result.errors.push_back({"four_point", slews[i], loads[j], value(whole.four, slews[i], loads[j]), table.at(i, j)});
    }
  }
  return result;
}

double predict(const TableFits &fits, const std::string &model, double slew, double load) {
  const std::vector<double> &slews = fits.slews;
  const std::vector<double> &loads = fits.loads;
  if (slews.size() < 2 || loads.size() < 2) throw ModelError("predict: the fits hold no table axes");
  std::string point = "(slew " + number(slew) + " ns, load " + number(load) + " pF)";
  if (!std::isfinite(slew) || !std::isfinite(load)) throw ModelError("predict: point " + point + " is not finite");
  if (slew < slews.front() || slew > slews.back() || load < loads.front() || load > loads.back())
    throw ModelError("predict: point " + point + " lies outside the table, slews " + number(slews.front()) + " to " +
                     number(slews.back()) + " ns, loads " + number(loads.front()) + " to " + number(loads.back()) +
                     " pF");

  std::size_t i = interval(slews, slew);
  std::size_t j = interval(loads, load);
  if (model == "four_point") return value(find_fit(fits, model, 0, 0).four, slew, load);
  if (model == "four_point_cell") return value(find_fit(fits, model, i, j).four, slew, load);
  if (model == "two_point" || model == "two_point_pair") {
    std::size_t load_index = model == "two_point" ? 0 : j;
    double low = value(find_fit(fits, model, i, load_index).two, load);
    double high = value(find_fit(fits, model, i + 1, load_index).two, load);
    double t = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    return low + t * (high - low);
  }
  throw ModelError("predict: unknown model '" + model + "'");
}

// a whole library

std::string ArcTable::arc_class() const {
  if (figure.rfind("cell_", 0) == 0) return timing_type + " delay";
  if (figure.size() > 11 && figure.compare(figure.size() - 11, 11, "_transition") == 0) return timing_type + " slew";
  throw ModelError("cell " + cell + " pin " + output + ": unknown figure '" + figure + "'");
}

std::vector<ArcTable> fit_library(const liberty::Group &library) {
  std::string label = library.source.empty() ? "library" : library.source;
  if (!library.args.empty()) label += ": library " + library.args[0];
  if (library.type != "library") throw ModelError(label + ": expected a library group, found " + library.type);
  check_units(library, label);

  std::vector<ArcTable> arcs;
  for (const liberty::Group *cell : library.groups_of("cell")) {
    if (cell->args.empty()) throw ModelError(label + ": cell group at line " + std::to_string(cell->line) + " has no name");
    for (const liberty::Group *pin : cell->groups_of("pin")) {
      if (pin->args.empty())
        throw ModelError(label + ": cell " + cell->args[0] + ": pin group at line " + std::to_string(pin->line) +
                         " has no name");
      std::string pin_label = label + ": cell " + cell->args[0] + " pin " + pin->args[0];

      for (const liberty::Group *timing : pin->groups_of("timing")) {
        std::string related_pin = attribute_text(*timing, "related_pin");
        if (related_pin.empty())
          throw ModelError(pin_label + ": timing group at line " + std::to_string(timing->line) + " has no related_pin");
        std::string timing_type = attribute_text(*timing, "timing_type");
        if (timing_type.empty()) timing_type = "combinational";
        std::string when = attribute_text(*timing, "when");
        std::string timing_sense = attribute_text(*timing, "timing_sense");
        std::string arc_label = pin_label + " related_pin " + related_pin + " timing_type " + timing_type;
        if (!when.empty()) arc_label += " when " + when;

        bool any = false;
        for (const char *figure : table::kFigureNames) {
          std::vector<const liberty::Group *> groups = timing->groups_of(figure);
          if (groups.empty()) continue;
          if (groups.size() > 1)
            throw ModelError(arc_label + ": " + figure + " is given " + std::to_string(groups.size()) +
                             " times in the timing group at line " + std::to_string(timing->line));
          any = true;

          // a scalar table, such as the transitions that a disable arc does not drive, holds no model
          if (!groups[0]->args.empty() && groups[0]->args[0] == "scalar") continue;

          std::string where = arc_label + " " + figure + " at line " + std::to_string(groups[0]->line);
          ArcTable arc;
          arc.cell = cell->args[0];
          arc.output = pin->args[0];
          arc.related_pin = related_pin;
          arc.timing_type = timing_type;
          arc.timing_sense = timing_sense;
          arc.when = when;
          arc.figure = figure;
          try {
            arc.table = liberty::read_table(*groups[0]);
          } catch (const liberty::LibertyError &error) {
            throw ModelError(where + ": " + error.what());
          }
          arc.fits = fit_table(arc.table, where);
          arcs.push_back(std::move(arc));
        }
        if (!any && !is_constraint(timing_type))
          throw ModelError(arc_label + ": the timing group at line " + std::to_string(timing->line) +
                           " holds no delay or slew table");
      }
    }
  }
  if (arcs.empty()) throw ModelError(label + ": the library holds no delay or slew table");
  return arcs;
}

std::string coefficients_csv(const std::vector<ArcTable> &arcs) {
  std::string text =
      "cell,output,related_pin,timing_type,timing_sense,when,figure,model,slew_low,slew_high,load_low,load_high,"
      "a1_ns_per_pf,a2_ns,k1_ns,k2_ns_per_pf,k3,k4_per_pf\n";
  for (const ArcTable &arc : arcs) {
    for (const Fit &fit : arc.fits.fits) {
      bool two = fit.model == "two_point" || fit.model == "two_point_pair";
      text += csv_field(arc.cell) + "," + csv_field(arc.output) + "," + csv_field(arc.related_pin) + "," +
              csv_field(arc.timing_type) + "," + csv_field(arc.timing_sense) + "," + csv_field(arc.when) + "," + csv_field(arc.figure) + "," +
              csv_field(fit.model) + "," + csv_number(fit.slew_low) + "," + csv_number(fit.slew_high) + "," +
              csv_number(fit.load_low) + "," + csv_number(fit.load_high) + ",";
      if (two)
        text += csv_number(fit.two.a1) + "," + csv_number(fit.two.a2) + ",,,,\n";
      else
        text += ",," + csv_number(fit.four.k1) + "," + csv_number(fit.four.k2) + "," + csv_number(fit.four.k3) + "," +
                csv_number(fit.four.k4) + "\n";
    }
  }
  return text;
}

// errors and summaries

std::vector<ErrorRow> error_rows(const std::vector<ArcTable> &arcs) {
  std::vector<ErrorRow> rows;
  for (const ArcTable &arc : arcs) {
    std::string arc_class = arc.arc_class();
    for (const GridError &error : arc.fits.errors) rows.push_back({arc_class, error.model, error.predicted, error.table});
  }
  return rows;
}

std::vector<Summary> summarise(const std::vector<ErrorRow> &rows) {
  std::vector<Summary> summaries;
  std::vector<std::vector<double>> relatives;
  for (std::size_t r = 0; r < rows.size(); ++r) {
    const ErrorRow &row = rows[r];
    std::string label = "summary row " + std::to_string(r) + " (" + row.arc_class + ", " + row.model + ")";
    if (!std::isfinite(row.predicted) || !std::isfinite(row.reference))
      throw ModelError(label + ": a value that is not finite");
    if (row.reference == 0.0) throw ModelError(label + ": the reference is 0 ns, so its relative error is undefined");

    std::size_t k = 0;
    while (k < summaries.size() && !(summaries[k].arc_class == row.arc_class && summaries[k].model == row.model)) ++k;
    if (k == summaries.size()) {
      summaries.push_back({row.arc_class, row.model});
      relatives.emplace_back();
    }

    double absolute = std::abs(row.predicted - row.reference);
    double error = absolute / std::abs(row.reference);
    Summary &summary = summaries[k];
    ++summary.count;
    summary.worst = std::max(summary.worst, error);
    summary.worst_ns = std::max(summary.worst_ns, absolute);
    relatives[k].push_back(error);
  }

  for (std::size_t k = 0; k < summaries.size(); ++k) {
    std::vector<double> &errors = relatives[k];
    std::sort(errors.begin(), errors.end());
    std::size_t middle = errors.size() / 2;
    summaries[k].median = errors.size() % 2 ? errors[middle] : (errors[middle - 1] + errors[middle]) / 2.0;
  }
  return summaries;
}

}  // namespace sm::models
