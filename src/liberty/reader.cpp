// Liberty timing model reader
#include "liberty/reader.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <sstream>

#include "characterise/table.h"
#include "common/error.h"
#include "liberty/parser.h"

namespace vorcc::liberty {

namespace {

std::string number(double value) {
  std::ostringstream out;
  out.precision(10);
  out << value;
  return out.str();
}

bool ascending(const std::vector<double>& values) {
  for (size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) return false;
  return true;
}

// Interval and fraction along an axis, the fraction leaving [0, 1] past either end
struct Position {
  size_t index = 0;
  double fraction = 0;
};

Position locate(const std::vector<double>& axis, double x, const char* what) {
  if (axis.size() < 2) throw Error(std::string(what) + " axis has " + std::to_string(axis.size()) + " point(s), needs two");
  if (!ascending(axis)) throw Error(std::string(what) + " axis is not ascending");
  if (!std::isfinite(x)) throw Error(std::string(what) + " lookup at a value that is not finite");
  size_t upper = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
  size_t index = std::min(std::max<size_t>(upper, 1), axis.size() - 1) - 1;
  return {index, (x - axis[index]) / (axis[index + 1] - axis[index])};
}

// File unit as value * 10^exponent of the unit vorcc holds
struct Scale {
  double value = 1;
  int exponent = 0;

  // Divide by the power of ten rather than multiply by its inexact inverse
  double apply(double x) const {
    double power = 1;
    for (int k = 0; k < std::abs(exponent); ++k) power *= 10;
    return exponent >= 0 ? x * value * power : x * value / power;
  }
  double factor() const { return apply(1.0); }
};

enum class Quantity { Time, Capacitance, Current };

// Template variables that vorcc reads
enum class Axis { Slew, Load, Time };

Quantity quantityOf(Axis axis) { return axis == Axis::Load ? Quantity::Capacitance : Quantity::Time; }

class Reader {
 public:
  Reader(const Group& library, const std::string& source) : library_(library), source_(source) {}

  LibraryModel read() {
    if (library_.type != "library") fail(library_.line, "top group is '" + library_.type + "', not library");
    LibraryModel model;
    model.name = library_.name();

    // Read units
    time_ = unit(library_, "time_unit", 's', -9);
    capacitance_ = capacitanceUnit();
    current_ = unit(library_, "current_unit", 'a', -3);
    model.timeUnitNs = time_.factor();
    model.capacitanceUnitPf = capacitance_.factor();
    model.currentUnitMa = current_.factor();

    // Collect templates
    collectTemplates("lu_table_template", tableTemplates_);
    collectTemplates("output_current_template", currentTemplates_);

    for (const Group* cell : library_.children("cell")) model.cells.push_back(readCell(*cell));
    return model;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& message) const {
    throw Error(source_ + ":" + std::to_string(line) + ": " + message);
  }

  const Attribute* simpleOnce(const Group& group, const std::string& name) const {
    const Attribute* found = nullptr;
    for (const Attribute& attribute : group.simple) {
      if (attribute.name != name) continue;
      if (found) fail(attribute.line, "second '" + name + "' in " + group.type);
      found = &attribute;
    }
    return found;
  }

  const ComplexAttribute* complexOnce(const Group& group, const std::string& name) const {
    const ComplexAttribute* found = nullptr;
    for (const ComplexAttribute& attribute : group.complex) {
      if (attribute.name != name) continue;
      if (found) fail(attribute.line, "second '" + name + " (...)' in " + group.type);
      found = &attribute;
    }
    return found;
  }

  const Group* childOnce(const Group& group, const std::string& type) const {
    const Group* found = nullptr;
    for (const Group& child : group.groups) {
      if (child.type != type) continue;
      if (found) fail(child.line, "second " + type + " group in " + group.describe());
      found = &child;
    }
    return found;
  }

  double parsed(const std::string& text, int line, const std::string& what) const {
    try {
      return parseNumber(text);
    } catch (const Error& error) {
      fail(line, what + ": " + error.what());
    }
  }

  double simpleNumber(const Attribute& attribute, Quantity quantity) const {
    return convert(parsed(attribute.value, attribute.line, "attribute '" + attribute.name + "'"), quantity);
  }

  double convert(double value, Quantity quantity) const {
    switch (quantity) {
      case Quantity::Time: return time_.apply(value);
      case Quantity::Capacitance: return capacitance_.apply(value);
      case Quantity::Current: return current_.apply(value);
    }
    return value;
  }

  // Read 1ns, 10ps, 1uA and the like
  Scale unitText(const std::string& text, char base, int targetExponent, int line, const std::string& name) const {
    size_t split = 0;
    while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.')) ++split;
    std::string suffix = text.substr(split);
    suffix.erase(0, suffix.find_first_not_of(" \t"));
    std::transform(suffix.begin(), suffix.end(), suffix.begin(), [](unsigned char c) { return std::tolower(c); });

    Scale scale;
    if (split == 0) fail(line, name + " '" + text + "' does not start with a number");
    scale.value = parsed(text.substr(0, split), line, name + " '" + text + "'");
    if (!(scale.value > 0)) fail(line, name + " '" + text + "' is not positive");
    static const std::map<std::string, int> prefixes = {{"", 0},   {"m", -3},  {"u", -6},
                                                        {"n", -9}, {"p", -12}, {"f", -15}};
    auto prefix = suffix.empty() || suffix.back() != base ? prefixes.end()
                                                          : prefixes.find(suffix.substr(0, suffix.size() - 1));
    if (prefix == prefixes.end()) fail(line, name + " '" + text + "' cannot be converted");
    scale.exponent = prefix->second - targetExponent;
    return scale;
  }

  Scale unit(const Group& group, const std::string& name, char base, int targetExponent) const {
    const Attribute* attribute = simpleOnce(group, name);
    if (!attribute) fail(group.line, "library has no " + name);
    return unitText(attribute->value, base, targetExponent, attribute->line, name);
  }

  Scale capacitanceUnit() const {
    const ComplexAttribute* attribute = complexOnce(library_, "capacitive_load_unit");
    if (!attribute) fail(library_.line, "library has no capacitive_load_unit");
    if (attribute->values.size() != 2) fail(attribute->line, "capacitive_load_unit needs a value and a unit");
    return unitText(attribute->values[0] + attribute->values[1], 'f', -12, attribute->line, "capacitive_load_unit");
  }

  void collectTemplates(const std::string& type, std::map<std::string, const Group*>& templates) const {
    for (const Group* group : library_.children(type))
      if (!templates.emplace(group->name(), group).second)
        fail(group->line, "second " + type + " '" + group->name() + "'");
  }

  // Axes of a template in the order of its variables
  std::vector<Axis> axes(const Group& group, const Group& table, size_t count) const {
    std::vector<Axis> found;
    for (size_t k = 1; k <= 3; ++k) {
      const Attribute* variable = simpleOnce(group, "variable_" + std::to_string(k));
      if (!variable) break;
      if (variable->value == "input_net_transition")
        found.push_back(Axis::Slew);
      else if (variable->value == "total_output_net_capacitance")
        found.push_back(Axis::Load);
      else if (variable->value == "time")
        found.push_back(Axis::Time);
      else
        fail(variable->line, "variable '" + variable->value + "' is not read in " + table.type);
    }
    if (found.size() != count)
      fail(table.line, table.type + " uses template '" + group.name() + "' with " + std::to_string(found.size()) +
                           " variable(s), needs " + std::to_string(count));
    for (size_t i = 0; i < found.size(); ++i)
      for (size_t j = i + 1; j < found.size(); ++j)
        if (found[i] == found[j]) fail(group.line, "template '" + group.name() + "' repeats a variable");
    return found;
  }

  const Group& findTemplate(const Group& table, const std::map<std::string, const Group*>& templates) const {
    const std::string& name = table.name();
    if (name.empty()) fail(table.line, table.type + " names no template");
    if (name == "scalar") fail(table.line, table.type + " is scalar and cannot be interpolated");
    auto found = templates.find(name);
    if (found == templates.end()) fail(table.line, table.type + " uses template '" + name + "', which is not defined");
    return *found->second;
  }

  std::vector<std::vector<double>> rows(const ComplexAttribute& attribute) const {
    if (attribute.values.empty()) fail(attribute.line, attribute.name + " () holds no numbers");
    std::vector<std::vector<double>> result;
    for (const std::string& row : attribute.values) {
      try {
        result.push_back(parseNumberList(row));
      } catch (const Error& error) {
        fail(attribute.line, attribute.name + ": " + error.what());
      }
    }
    return result;
  }

  std::vector<double> singleRow(const ComplexAttribute& attribute) const {
    std::vector<std::vector<double>> all = rows(attribute);
    if (all.size() != 1)
      fail(attribute.line, attribute.name + " holds " + std::to_string(all.size()) + " strings, needs one");
    return all.front();
  }

  // Own index_k, else the template's, converted and checked ascending
  std::vector<double> index(const Group& table, const Group& templateGroup, size_t k, Axis axis) const {
    const std::string name = "index_" + std::to_string(k);
    const ComplexAttribute* attribute = complexOnce(table, name);
    if (!attribute) attribute = complexOnce(templateGroup, name);
    if (!attribute)
      fail(table.line, table.type + " has no " + name + " and template '" + templateGroup.name() + "' gives none");
    std::vector<double> values = singleRow(*attribute);
    for (double& value : values) value = convert(value, quantityOf(axis));
    if (!ascending(values)) fail(attribute->line, name + " is not ascending");
    return values;
  }

  Table2 readTable2(const Group& table, Quantity quantity) const {
    const Group& templateGroup = findTemplate(table, tableTemplates_);
    const std::vector<Axis> order = axes(templateGroup, table, 2);
    if (std::find(order.begin(), order.end(), Axis::Time) != order.end())
      fail(table.line, table.type + " template '" + templateGroup.name() + "' has a time variable");
    const std::vector<double> first = index(table, templateGroup, 1, order[0]);
    const std::vector<double> second = index(table, templateGroup, 2, order[1]);
    if (first.size() < 2 || second.size() < 2)
      fail(table.line, table.type + " has a one-point index and cannot be interpolated");

    const ComplexAttribute* values = complexOnce(table, "values");
    if (!values) fail(table.line, table.type + " has no values");
    std::vector<std::vector<double>> grid = rows(*values);
    bool fits = grid.size() == first.size();
    for (const auto& row : grid) fits = fits && row.size() == second.size();
    if (!fits)
      fail(values->line, table.type + " values do not match its " + std::to_string(first.size()) + " x " +
                             std::to_string(second.size()) + " indexes");
    for (auto& row : grid)
      for (double& value : row) value = convert(value, quantity);

    // Transpose a template that puts the load first
    Table2 result;
    if (order[0] == Axis::Slew) {
      result.index1 = first;
      result.index2 = second;
      result.values = std::move(grid);
    } else {
      result.index1 = second;
      result.index2 = first;
      result.values.assign(second.size(), std::vector<double>(first.size()));
      for (size_t i = 0; i < first.size(); ++i)
        for (size_t j = 0; j < second.size(); ++j) result.values[j][i] = grid[i][j];
    }
    return result;
  }

  Table1 readTable1(const Group& table, Quantity quantity) const {
    const Group& templateGroup = findTemplate(table, tableTemplates_);
    const std::vector<Axis> order = axes(templateGroup, table, 1);
    if (order[0] != Axis::Slew) fail(table.line, table.type + " template is not over input_net_transition");
    Table1 result;
    result.index1 = index(table, templateGroup, 1, Axis::Slew);
    if (result.index1.size() < 2) fail(table.line, table.type + " has a one-point index and cannot be interpolated");

    const ComplexAttribute* values = complexOnce(table, "values");
    if (!values) fail(table.line, table.type + " has no values");
    result.values = singleRow(*values);
    if (result.values.size() != result.index1.size())
      fail(values->line, table.type + " has " + std::to_string(result.values.size()) + " values for " +
                             std::to_string(result.index1.size()) + " index points");
    for (double& value : result.values) value = convert(value, quantity);
    return result;
  }

  CurrentVector readVector(const Group& vector) const {
    const Group& templateGroup = findTemplate(vector, currentTemplates_);
    const std::vector<Axis> order = axes(templateGroup, vector, 3);
    CurrentVector result;
    for (size_t k = 0; k < 3; ++k) {
      std::vector<double> values = index(vector, templateGroup, k + 1, order[k]);
      if (order[k] == Axis::Time) {
        result.time = std::move(values);
        continue;
      }
      if (values.size() != 1)
        fail(vector.line, "vector index_" + std::to_string(k + 1) + " holds " + std::to_string(values.size()) +
                              " values, needs one");
      (order[k] == Axis::Slew ? result.slew : result.load) = values.front();
    }
    if (result.time.size() < 2) fail(vector.line, "vector has fewer than two time points");

    const Attribute* reference = simpleOnce(vector, "reference_time");
    if (!reference) fail(vector.line, "vector has no reference_time");
    result.referenceTime = simpleNumber(*reference, Quantity::Time);

    const ComplexAttribute* values = complexOnce(vector, "values");
    if (!values) fail(vector.line, "vector has no values");
    result.current = singleRow(*values);
    if (result.current.size() != result.time.size())
      fail(values->line, "vector has " + std::to_string(result.current.size()) + " values for " +
                             std::to_string(result.time.size()) + " time points");
    for (double& value : result.current) value = convert(value, Quantity::Current);
    return result;
  }

  // Vectors must cover the slew x load grid once each
  CcsTable readCcs(const Group& group) const {
    CcsTable table;
    std::vector<int> lines;
    for (const Group& child : group.groups) {
      if (child.type != "vector") fail(child.line, "unexpected " + child.type + " group in " + group.type);
      table.vectors.push_back(readVector(child));
      lines.push_back(child.line);
    }
    if (table.vectors.empty()) fail(group.line, group.type + " holds no vectors");
    for (size_t i = 0; i < table.vectors.size(); ++i)
      for (size_t j = 0; j < i; ++j)
        if (table.vectors[i].slew == table.vectors[j].slew && table.vectors[i].load == table.vectors[j].load)
          fail(lines[i], "second vector at slew " + number(table.vectors[i].slew) + " ns and load " +
                             number(table.vectors[i].load) + " pF");
    const size_t points = table.slews().size() * table.loads().size();
    if (table.vectors.size() != points)
      fail(group.line, group.type + " holds " + std::to_string(table.vectors.size()) + " vectors, the grid has " +
                           std::to_string(points) + " points");
    return table;
  }

  void readTimingTables(const Group& timing, TimingArc& arc) const {
    for (const Group& child : timing.groups) {
      std::optional<Table2>* nldm = nullptr;
      std::optional<CcsTable>* ccs = nullptr;
      if (child.type == "cell_rise") nldm = &arc.cellRise;
      else if (child.type == "cell_fall") nldm = &arc.cellFall;
      else if (child.type == "rise_transition") nldm = &arc.riseTransition;
      else if (child.type == "fall_transition") nldm = &arc.fallTransition;
      else if (child.type == "output_current_rise") ccs = &arc.currentRise;
      else if (child.type == "output_current_fall") ccs = &arc.currentFall;
      else continue;

      if ((nldm && *nldm) || (ccs && *ccs)) fail(child.line, "second " + child.type + " in timing group");
      if (nldm) *nldm = readTable2(child, Quantity::Time);
      if (ccs) *ccs = readCcs(child);
    }
  }

  std::vector<TimingArc> readTiming(const Group& timing, const std::string& pin) const {
    const Attribute* related = simpleOnce(timing, "related_pin");
    if (!related) fail(timing.line, "timing group of pin " + pin + " has no related_pin");
    TimingArc arc;
    arc.pin = pin;
    if (const Attribute* sense = simpleOnce(timing, "timing_sense")) arc.timingSense = sense->value;
    if (const Attribute* when = simpleOnce(timing, "when")) arc.when = when->value;

    // Liberty takes an absent timing_type as combinational
    const Attribute* type = simpleOnce(timing, "timing_type");
    arc.timingType = type ? type->value : "combinational";
    readTimingTables(timing, arc);

    // Split a related_pin that names several pins into one arc each
    std::vector<TimingArc> arcs;
    std::istringstream names(related->value);
    std::string name;
    while (names >> name) {
      arcs.push_back(arc);
      arcs.back().relatedPin = name;
    }
    if (arcs.empty()) fail(related->line, "related_pin is empty");
    return arcs;
  }

  ReceiverCapacitance readReceiver(const Group& group) const {
    ReceiverCapacitance receiver;
    const std::pair<const char*, Table1*> parts[] = {{"receiver_capacitance1_rise", &receiver.c1Rise},
                                                     {"receiver_capacitance1_fall", &receiver.c1Fall},
                                                     {"receiver_capacitance2_rise", &receiver.c2Rise},
                                                     {"receiver_capacitance2_fall", &receiver.c2Fall}};
    for (const auto& [type, table] : parts) {
      const Group* child = childOnce(group, type);
      if (!child) fail(group.line, "receiver_capacitance has no " + std::string(type));
      *table = readTable1(*child, Quantity::Capacitance);
    }
    return receiver;
  }

  void readPin(const Group& group, CellModel& cell) const {
    if (group.arguments.empty()) fail(group.line, "pin group names no pin");
    PinModel pin;
    const Attribute* direction = simpleOnce(group, "direction");
    if (!direction) fail(group.line, "pin " + group.name() + " has no direction");
    pin.direction = direction->value;

    // Liberty takes an absent rise or fall capacitance as the pin's capacitance
    const Attribute* capacitance = simpleOnce(group, "capacitance");
    if (capacitance) pin.capacitance = simpleNumber(*capacitance, Quantity::Capacitance);
    if (!capacitance && pin.direction != "output")
      fail(group.line, pin.direction + " pin " + group.name() + " has no capacitance");
    const Attribute* rise = simpleOnce(group, "rise_capacitance");
    const Attribute* fall = simpleOnce(group, "fall_capacitance");
    pin.riseCapacitance = rise ? simpleNumber(*rise, Quantity::Capacitance) : pin.capacitance;
    pin.fallCapacitance = fall ? simpleNumber(*fall, Quantity::Capacitance) : pin.capacitance;

    if (const Group* receiver = childOnce(group, "receiver_capacitance")) pin.receiver = readReceiver(*receiver);

    // Give every name of pin (A, B) its own model and arcs
    for (const std::string& name : group.arguments) {
      pin.name = name;
      cell.pins.push_back(pin);
      for (const Group* timing : group.children("timing"))
        for (TimingArc& arc : readTiming(*timing, name)) cell.arcs.push_back(std::move(arc));
    }
  }

  CellModel readCell(const Group& group) const {
    CellModel cell;
    cell.name = group.name();
    if (cell.name.empty()) fail(group.line, "cell group names no cell");
    for (const Group& child : group.groups) {
      if (child.type == "pin")
        readPin(child, cell);
      else if (child.type == "bus" || child.type == "bundle")
        fail(child.line, child.type + " groups are not read");
    }
    return cell;
  }

  const Group& library_;
  const std::string& source_;
  Scale time_;
  Scale capacitance_;
  Scale current_;
  std::map<std::string, const Group*> tableTemplates_;
  std::map<std::string, const Group*> currentTemplates_;
};

std::vector<double> distinct(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  values.erase(std::unique(values.begin(), values.end()), values.end());
  return values;
}

bool sameGridValue(double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(std::abs(a), std::abs(b)); }

// Charge of one vector from its start up to each requested time
struct Integrator {
  const CurrentVector& vector;
  std::vector<double> shifted;
  std::vector<double> cumulative;

  explicit Integrator(const CurrentVector& source) : vector(source) {
    const auto& time = vector.time;
    const auto& current = vector.current;
    if (time.size() < 2 || current.size() != time.size())
      throw Error("current vector at slew " + number(vector.slew) + " ns, load " + number(vector.load) +
                  " pF has " + std::to_string(time.size()) + " times and " + std::to_string(current.size()) +
                  " currents");
    if (!ascending(time)) throw Error("current vector at slew " + number(vector.slew) + " ns has descending times");
    cumulative.assign(time.size(), 0);
    for (size_t m = 0; m + 1 < time.size(); ++m)
      cumulative[m + 1] = cumulative[m] + (time[m + 1] - time[m]) * (current[m] + current[m + 1]) / 2;
    for (double t : time) shifted.push_back(t - vector.referenceTime);
  }

  // The vector carries no current outside its own span
  double charge(double t) const {
    if (t <= shifted.front()) return 0;
    if (t >= shifted.back()) return cumulative.back();
    size_t m = std::upper_bound(shifted.begin(), shifted.end(), t) - shifted.begin() - 1;
    double step = t - shifted[m];
    if (step == 0) return cumulative[m];
    double slope = (vector.current[m + 1] - vector.current[m]) / (shifted[m + 1] - shifted[m]);
    double here = vector.current[m] + slope * step;
    return cumulative[m] + step * (vector.current[m] + here) / 2;
  }
};

}

// One bilinear rule for the characteriser's tables and the ones read back
double Table2::lookup(double slew, double load) const {
  return characterise::Table{index1, index2, values}.lookup(slew, load);
}

double Table1::lookup(double x) const {
  const Position at = locate(index1, x, "index");
  if (values.size() != index1.size())
    throw Error("table has " + std::to_string(values.size()) + " values for " + std::to_string(index1.size()) +
                " index points");
  return (1 - at.fraction) * values[at.index] + at.fraction * values[at.index + 1];
}

std::vector<double> CcsTable::slews() const {
  std::vector<double> values;
  for (const CurrentVector& vector : vectors) values.push_back(vector.slew);
  return distinct(values);
}

std::vector<double> CcsTable::loads() const {
  std::vector<double> values;
  for (const CurrentVector& vector : vectors) values.push_back(vector.load);
  return distinct(values);
}

const CurrentVector& CcsTable::at(double slew, double load) const {
  const CurrentVector* found = nullptr;
  for (const CurrentVector& vector : vectors) {
    if (!sameGridValue(vector.slew, slew) || !sameGridValue(vector.load, load)) continue;
    if (found) throw Error("several current vectors at slew " + number(slew) + " ns, load " + number(load) + " pF");
    found = &vector;
  }
  if (!found) throw Error("no current vector at slew " + number(slew) + " ns, load " + number(load) + " pF");
  return *found;
}

Waveform ccsOutput(const CcsTable& table, double slew, double load, double startVolts) {
  if (!(load > 0) || !std::isfinite(load)) throw Error("ccs output needs a positive load, got " + number(load));
  if (!std::isfinite(startVolts)) throw Error("ccs output start voltage is not finite");
  const std::vector<double> slews = table.slews();
  const std::vector<double> loads = table.loads();
  const Position row = locate(slews, slew, "ccs slew");
  const Position column = locate(loads, load, "ccs load");

  // Weight the four corners, dropping those that carry nothing
  const double s = row.fraction;
  const double l = column.fraction;
  const double weights[4] = {(1 - s) * (1 - l), (1 - s) * l, s * (1 - l), s * l};
  std::vector<Integrator> corners;
  std::vector<double> used;
  for (int k = 0; k < 4; ++k) {
    if (weights[k] == 0) continue;
    corners.emplace_back(table.at(slews[row.index + k / 2], loads[column.index + k % 2]));
    used.push_back(weights[k]);
  }

  // Each corner's voltage into its own load, sampled finely on its exact integral
  const int levels = 400, substeps = 16;
  std::vector<std::vector<double>> levelTimes(corners.size());
  double swing = 0;
  for (size_t k = 0; k < corners.size(); ++k) {
    const Integrator& corner = corners[k];
    const double ownLoad = corner.vector.load;
    std::vector<double> time, volts;
    for (size_t m = 0; m + 1 < corner.shifted.size(); ++m)
      for (int step = 0; step < substeps; ++step) {
        double t = corner.shifted[m] + (corner.shifted[m + 1] - corner.shifted[m]) * step / substeps;
        time.push_back(t);
        volts.push_back(corner.charge(t) / ownLoad);
      }
    time.push_back(corner.shifted.back());
    volts.push_back(corner.cumulative.back() / ownLoad);
    const double own = volts.back();
    if (!(std::fabs(own) > 0)) throw Error("current vector at slew " + number(corner.vector.slew) + " ns carries no charge");
    swing += used[k] * own;

    // Time of the last crossing of each share of the swing, so that an early dip is passed over
    for (int j = 1; j < levels; ++j) {
      double target = own * j / levels;
      double found = std::nan("");
      for (size_t m = volts.size() - 1; m > 0; --m) {
        double a = (volts[m - 1] - target) * (own > 0 ? 1 : -1), b = (volts[m] - target) * (own > 0 ? 1 : -1);
        if (a < 0 && b >= 0) {
          found = time[m - 1] + (time[m] - time[m - 1]) * (-a / (b - a));
          break;
        }
      }
      if (!std::isfinite(found)) throw Error("current vector at slew " + number(corner.vector.slew) + " ns never reaches " +
                                             std::to_string(100.0 * j / levels) + "% of its swing");
      levelTimes[k].push_back(found);
    }
  }

  // Weight the times at which the corners reach each share of their swing
  Waveform waveform;
  for (int j = 1; j < levels; ++j) {
    double t = 0;
    for (size_t k = 0; k < corners.size(); ++k) t += used[k] * levelTimes[k][j - 1];
    if (!waveform.time.empty() && !(t > waveform.time.back()))
      throw Error("ccs output at slew " + number(slew) + " ns, load " + number(load) + " pF does not move forward in time");
    waveform.time.push_back(t);
    waveform.volts.push_back(startVolts + swing * j / levels);
  }
  return waveform;
}

const TimingArc& CellModel::arc(const std::string& pinName, const std::string& relatedPin) const {
  const TimingArc* found = nullptr;
  for (const TimingArc& entry : arcs) {
    if (entry.pin != pinName || entry.relatedPin != relatedPin) continue;
    if (found) throw Error(name + ": several timing arcs from " + relatedPin + " to " + pinName);
    found = &entry;
  }
  if (!found) throw Error(name + ": no timing arc from " + relatedPin + " to " + pinName);
  return *found;
}

const PinModel& CellModel::pin(const std::string& pinName) const {
  for (const PinModel& entry : pins)
    if (entry.name == pinName) return entry;
  throw Error(name + ": no pin " + pinName);
}

const CellModel& LibraryModel::cell(const std::string& cellName) const {
  const CellModel* found = nullptr;
  for (const CellModel& entry : cells) {
    if (entry.name != cellName) continue;
    if (found) throw Error(name + ": several cells named " + cellName);
    found = &entry;
  }
  if (!found) throw Error(name + ": no cell " + cellName);
  return *found;
}

LibraryModel readLibraryText(const std::string& text, const std::string& sourceName) {
  const Group library = parse(text, sourceName);
  return Reader(library, sourceName).read();
}

LibraryModel readLibrary(const std::filesystem::path& file) { return readLibraryText(readText(file), file.string()); }

}
