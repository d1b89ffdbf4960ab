// Liberty timing model reader
#include "liberty/reader.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "common/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/units.h"

namespace vorcc::liberty {

namespace {

std::string number(double value) { return formatNumber(value); }

// File unit as value * 10^exponent of the unit vorcc holds
struct Scale {
  double value = 1;
  int exponent = 0;

  double apply(double x) const { return scaleByPowerOfTen(x * value, exponent); }
  double factor() const { return apply(1.0); }
};

enum class Quantity { Time, Capacitance, Current, Energy };

// Template variables that vorcc reads
enum class Axis { Slew, Load, Time, RelatedSlew, ConstrainedSlew };

Quantity quantityOf(Axis axis) { return axis == Axis::Load ? Quantity::Capacitance : Quantity::Time; }

// Timing types whose tables are constraints rather than delays
bool isCheck(const std::string& type) {
  for (const char* prefix : {"setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_setup_", "non_seq_hold_",
                             "nochange_"})
    if (type.rfind(prefix, 0) == 0) return true;
  return type == "min_pulse_width" || type == "minimum_period";
}

class Reader {
 public:
  Reader(const Group& library, const std::string& source, const std::vector<std::string>& only)
      : library_(library), source_(source), only_(only) {}

  LibraryModel read() {
    if (library_.type != "library") fail(library_.line, "top group is '" + library_.type + "', not library");
    LibraryModel model;
    model.name = library_.name();

    // Read units
    time_ = unit(library_, "time_unit", "s", -9);
    capacitance_ = capacitanceUnit();
    current_ = unit(library_, "current_unit", "A", -3);
    energy_ = energyUnit();
    model.timeUnitNs = time_.factor();
    model.capacitanceUnitPf = capacitance_.factor();
    model.currentUnitMa = current_.factor();
    model.energyUnitPj = energy_.factor();

    for (const Group* cell : library_.children("cell"))
      if (only_.empty() || std::find(only_.begin(), only_.end(), cell->name()) != only_.end())
        model.cells.push_back(readCell(*cell));
    for (const auto& name : only_) model.cell(name);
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
      case Quantity::Energy: return energy_.apply(value);
    }
    return value;
  }

  // Read 1ns, 10ps, 1uA and the like. Liberty gives time, capacitance and
  // current in submultiples of their base, so a larger unit is refused.
  Scale unitText(const std::string& text, const std::string& base, int targetExponent, int line,
                 const std::string& name) const {
    Unit unit;
    try {
      unit = parseUnit(text, base);
    } catch (const Error& error) {
      fail(line, name + ": " + error.what());
    }
    if (unit.exponent() > 0) fail(line, name + " '" + text + "' is larger than 1" + base);
    return {unit.value, unit.exponent() - targetExponent};
  }

  Scale unit(const Group& group, const std::string& name, const std::string& base, int targetExponent) const {
    const Attribute* attribute = simpleOnce(group, name);
    if (!attribute) fail(group.line, "library has no " + name);
    return unitText(attribute->value, base, targetExponent, attribute->line, name);
  }

  Scale capacitanceUnit() const {
    const ComplexAttribute* attribute = complexOnce(library_, "capacitive_load_unit");
    if (!attribute) fail(library_.line, "library has no capacitive_load_unit");
    if (attribute->values.size() != 2) fail(attribute->line, "capacitive_load_unit needs a value and a unit");
    return unitText(attribute->values[0] + attribute->values[1], "F", -12, attribute->line, "capacitive_load_unit");
  }

  // Capacitance unit times the voltage unit squared, in pJ; Liberty takes an
  // absent voltage_unit as 1V
  Scale energyUnit() const {
    Scale voltage;
    if (const Attribute* attribute = simpleOnce(library_, "voltage_unit"))
      voltage = unitText(attribute->value, "V", 0, attribute->line, "voltage_unit");
    return {capacitance_.value * voltage.value * voltage.value, capacitance_.exponent + 2 * voltage.exponent};
  }

  // Axes of a template in the order of its variables
  std::vector<Axis> axes(const Group& group, const Group& table, size_t count) const {
    std::vector<Axis> found;
    for (size_t k = 1; k <= 3; ++k) {
      const Attribute* variable = simpleOnce(group, "variable_" + std::to_string(k));
      if (!variable) break;
      if (variable->value == "input_net_transition")
        found.push_back(Axis::Slew);
      else if (variable->value == "input_transition_time" && (table.type == "rise_power" || table.type == "fall_power"))
        found.push_back(Axis::Slew);
      else if (variable->value == "total_output_net_capacitance")
        found.push_back(Axis::Load);
      else if (variable->value == "time")
        found.push_back(Axis::Time);
      else if (variable->value == "related_pin_transition")
        found.push_back(Axis::RelatedSlew);
      else if (variable->value == "constrained_pin_transition")
        found.push_back(Axis::ConstrainedSlew);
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

  bool scalar(const Group& table) const {
    try {
      return findTemplate(library_, table) == nullptr;
    } catch (const Error& error) {
      fail(table.line, error.what());
    }
    return false;
  }

  const Group& templateOf(const Group& table) const {
    const Group* found = nullptr;
    try {
      found = findTemplate(library_, table);
    } catch (const Error& error) {
      fail(table.line, error.what());
    }
    if (!found) fail(table.line, table.type + " is scalar and cannot be interpolated");
    return *found;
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

  // Table over two template variables, returned with rows along the first
  Table2 readTable2(const Group& table, Quantity quantity, Axis rowAxis, Axis columnAxis) const {
    const Group& templateGroup = templateOf(table);
    const std::vector<Axis> order = axes(templateGroup, table, 2);
    const bool straight = order[0] == rowAxis && order[1] == columnAxis;
    if (!straight && !(order[0] == columnAxis && order[1] == rowAxis))
      fail(table.line, table.type + " template '" + templateGroup.name() + "' has variables that " + table.type +
                           " does not take");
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

    // Transpose a template that gives the variables in the other order
    Table2 result;
    if (straight) {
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

  Table1 readTable1(const Group& table, Quantity quantity, const std::vector<Axis>& allowed,
                    const char* allowedText) const {
    const Group& templateGroup = templateOf(table);
    const std::vector<Axis> order = axes(templateGroup, table, 1);
    if (std::find(allowed.begin(), allowed.end(), order[0]) == allowed.end())
      fail(table.line, table.type + " template is not over " + allowedText);
    Table1 result;
    result.index1 = index(table, templateGroup, 1, order[0]);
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
    const Group& templateGroup = templateOf(vector);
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

  // Constraint tables, kept apart from delays so that neither kind is read as the other
  void readConstraintTable(const Group& child, TimingArc& arc) const {
    const bool rise = child.type == "rise_constraint";
    if (!isCheck(arc.timingType))
      fail(child.line, child.type + " in a timing group of type " + arc.timingType + ", which is no check");
    if ((rise ? arc.riseConstraint || arc.risePulse : arc.fallConstraint || arc.fallPulse))
      fail(child.line, "second " + child.type + " in timing group");

    // A pulse width has one pin, so either slew variable names it
    if (arc.timingType == "min_pulse_width")
      (rise ? arc.risePulse : arc.fallPulse) =
          readTable1(child, Quantity::Time, {Axis::RelatedSlew, Axis::ConstrainedSlew},
                     "related_pin_transition or constrained_pin_transition");
    else
      (rise ? arc.riseConstraint : arc.fallConstraint) =
          readTable2(child, Quantity::Time, Axis::RelatedSlew, Axis::ConstrainedSlew);
  }

  void readTimingTables(const Group& timing, TimingArc& arc) const {
    for (const Group& child : timing.groups) {
      if (child.type == "rise_constraint" || child.type == "fall_constraint") {
        readConstraintTable(child, arc);
        continue;
      }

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
      if (isCheck(arc.timingType)) fail(child.line, child.type + " in a " + arc.timingType + " group");

      // A released output has no slew, so a disable group's transition may be one scalar, which is not kept
      bool transition = child.type == "rise_transition" || child.type == "fall_transition";
      if (transition && arc.timingType == "three_state_disable" && scalar(child)) {
        const ComplexAttribute* values = complexOnce(child, "values");
        if (!values || singleRow(*values).size() != 1) fail(child.line, child.type + " holds no single value");
        continue;
      }
      if (nldm) *nldm = readTable2(child, Quantity::Time, Axis::Slew, Axis::Load);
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
    if (const Attribute* rise = simpleOnce(timing, cOutRiseAttribute))
      arc.outputCapacitanceRise = simpleNumber(*rise, Quantity::Capacitance);
    if (const Attribute* fall = simpleOnce(timing, cOutFallAttribute))
      arc.outputCapacitanceFall = simpleNumber(*fall, Quantity::Capacitance);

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

  // An output's group is related to an input and holds 2-D tables; an
  // input's own group holds 1-D tables over its slew
  InternalPower readInternalPower(const Group& group, const std::string& pin, bool output) const {
    InternalPower power;
    power.pin = pin;
    power.line = group.line;
    const Attribute* related = simpleOnce(group, "related_pin");
    if (related) power.relatedPin = related->value;
    if (const Attribute* when = simpleOnce(group, "when")) power.when = when->value;
    if (output && (!related || related->value.empty() || related->value.find(' ') != std::string::npos))
      fail(group.line, "internal_power of output " + pin + " names no single related_pin");
    for (const Group& child : group.groups) {
      if (child.type != "rise_power" && child.type != "fall_power")
        fail(child.line, "unexpected " + child.type + " group in internal_power of " + pin);
      bool rise = child.type == "rise_power";
      if (output ? (rise ? power.rise : power.fall).has_value()
                 : (rise ? power.inputRise : power.inputFall).has_value())
        fail(child.line, "second " + child.type + " in internal_power of " + pin);
      // Hold a scalar as a table that is the same everywhere
      if (scalar(child)) {
        const ComplexAttribute* values = complexOnce(child, "values");
        if (!values) fail(child.line, child.type + " has no values");
        std::vector<double> row = singleRow(*values);
        if (row.size() != 1) fail(values->line, "scalar " + child.type + " holds " + std::to_string(row.size()) + " values");
        double value = convert(row.front(), Quantity::Energy);
        if (output)
          (rise ? power.rise : power.fall) = Table2{{0, 1}, {0, 1}, {{value, value}, {value, value}}};
        else
          (rise ? power.inputRise : power.inputFall) = Table1{{0, 1}, {value, value}};
        continue;
      }
      if (output)
        (rise ? power.rise : power.fall) = readTable2(child, Quantity::Energy, Axis::Slew, Axis::Load);
      else
        (rise ? power.inputRise : power.inputFall) =
            readTable1(child, Quantity::Energy, {Axis::Slew}, "input_transition_time");
    }
    if (output ? !power.rise && !power.fall : !power.inputRise && !power.inputFall)
      fail(group.line, "internal_power of " + pin + " holds neither rise_power nor fall_power");
    return power;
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
      *table = readTable1(*child, Quantity::Capacitance, {Axis::Slew}, "input_net_transition");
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
    if (!capacitance && pin.direction != "output" && pin.direction != "internal")
      fail(group.line, pin.direction + " pin " + group.name() + " has no capacitance");
    const Attribute* rise = simpleOnce(group, "rise_capacitance");
    const Attribute* fall = simpleOnce(group, "fall_capacitance");
    pin.riseCapacitance = rise ? simpleNumber(*rise, Quantity::Capacitance) : pin.capacitance;
    pin.fallCapacitance = fall ? simpleNumber(*fall, Quantity::Capacitance) : pin.capacitance;
    if (const Attribute* limit = simpleOnce(group, "max_capacitance"))
      pin.maxCapacitance = simpleNumber(*limit, Quantity::Capacitance);

    if (const Group* receiver = childOnce(group, "receiver_capacitance")) pin.receiver = readReceiver(*receiver);
    if (const Attribute* clock = simpleOnce(group, "clock")) {
      if (clock->value != "true" && clock->value != "false")
        fail(clock->line, "clock of pin " + group.name() + " is '" + clock->value + "', not true or false");
      pin.clock = clock->value == "true";
    }

    // Give every name of pin (A, B) its own model and arcs
    for (const std::string& name : group.arguments) {
      pin.name = name;
      cell.pins.push_back(pin);
      for (const Group* timing : group.children("timing"))
        for (TimingArc& arc : readTiming(*timing, name)) cell.arcs.push_back(std::move(arc));
      for (const Group* power : group.children("internal_power"))
        cell.power.push_back(readInternalPower(*power, name, pin.direction == "output" || pin.direction == "inout"));
    }
  }

  CellModel::FlipFlopModel readFlipFlop(const Group& group) const {
    if (group.arguments.size() != 2) fail(group.line, "ff group needs two state names");
    CellModel::FlipFlopModel ff;
    ff.state = group.arguments[0];
    ff.stateNegated = group.arguments[1];
    const std::pair<const char*, std::string*> parts[] = {{"clocked_on", &ff.clockedOn},
                                                          {"next_state", &ff.nextState},
                                                          {"clear", &ff.clear},
                                                          {"preset", &ff.preset}};
    for (const auto& [name, field] : parts)
      if (const Attribute* attribute = simpleOnce(group, name)) *field = attribute->value;
    if (ff.state.empty() || ff.stateNegated.empty()) fail(group.line, "ff group has an empty state name");
    if (ff.clockedOn.empty() || ff.nextState.empty()) fail(group.line, "ff group needs clocked_on and next_state");
    return ff;
  }

  CellModel readCell(const Group& group) const {
    CellModel cell;
    cell.name = group.name();
    if (cell.name.empty()) fail(group.line, "cell group names no cell");
    if (const Group* ff = childOnce(group, "ff")) cell.ff = readFlipFlop(*ff);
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
  const std::vector<std::string>& only_;
  Scale time_;
  Scale capacitance_;
  Scale current_;
  Scale energy_;
};

std::vector<double> distinct(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  values.erase(std::unique(values.begin(), values.end()), values.end());
  return values;
}

bool sameGridValue(double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(std::abs(a), std::abs(b)); }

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

const TimingArc& CellModel::arc(const std::string& pinName, const std::string& relatedPin,
                                const std::string& timingType) const {
  const TimingArc* found = nullptr;
  for (const TimingArc* entry : arcsBetween(pinName, relatedPin)) {
    if (entry->timingType != timingType) continue;
    if (found)
      throw Error(name + ": several " + timingType + " arcs from " + relatedPin + " to " + pinName);
    found = entry;
  }
  if (!found) throw Error(name + ": no " + timingType + " arc from " + relatedPin + " to " + pinName);
  return *found;
}

std::vector<const TimingArc*> CellModel::arcsBetween(const std::string& pinName, const std::string& relatedPin) const {
  std::vector<const TimingArc*> found;
  for (const TimingArc& entry : arcs)
    if (entry.pin == pinName && entry.relatedPin == relatedPin) found.push_back(&entry);
  return found;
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

LibraryModel readLibraryText(const std::string& text, const std::string& sourceName,
                             const std::vector<std::string>& cells) {
  const Group library = parse(text, sourceName);
  return Reader(library, sourceName, cells).read();
}

LibraryModel readLibrary(const std::filesystem::path& file, const std::vector<std::string>& cells) {
  return readLibraryText(readText(file), file.string(), cells);
}

}
