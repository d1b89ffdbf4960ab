// Cell Liberty writer
#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <utility>

#include "common/error.h"
#include "liberty/header.h"
#include "liberty/units.h"

namespace vorcc::liberty {

namespace {

// Cell files carry seven significant digits
constexpr int cellDigits = 7;

std::string number(double value) { return formatNumber(value, cellDigits); }

std::string numberList(const std::vector<double>& values) { return formatList(values, cellDigits); }

void writeTable(std::ostringstream& out, const std::string& indent, const std::string& group,
                const std::string& templateName, const Table2& table) {
  table.check();
  out << indent << group << " (\"" << sizedTemplate(templateName, table.index1.size(), table.index2.size())
      << "\") {\n";
  out << indent << "  index_1 (\"" << numberList(table.index1) << "\");\n";
  out << indent << "  index_2 (\"" << numberList(table.index2) << "\");\n";
  out << indent << "  values ( \\\n";
  for (size_t i = 0; i < table.values.size(); ++i)
    out << indent << "    \"" << numberList(table.values[i]) << "\"" << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
  out << indent << "  );\n";
  out << indent << "}\n";
}

void checkTable(const Table1& table) {
  bool finite = std::all_of(table.index1.begin(), table.index1.end(), [](double x) { return std::isfinite(x); }) &&
                std::all_of(table.values.begin(), table.values.end(), [](double x) { return std::isfinite(x); });
  if (table.index1.size() < 2 || !ascending(table.index1) || !finite)
    throw Error("index_1 needs two or more ascending finite points");
  if (table.values.size() != table.index1.size())
    throw Error(std::to_string(table.values.size()) + " values for " + std::to_string(table.index1.size()) +
                " index points");
}

void writeTable(std::ostringstream& out, const std::string& indent, const std::string& group,
                const std::string& templateName, const Table1& table) {
  checkTable(table);
  out << indent << group << " (\"" << sizedTemplate(templateName, table.index1.size()) << "\") {\n";
  out << indent << "  index_1 (\"" << numberList(table.index1) << "\");\n";
  out << indent << "  values (\"" << numberList(table.values) << "\");\n";
  out << indent << "}\n";
}

void writeVectors(std::ostringstream& out, const std::string& indent, const std::string& group,
                  const CcsTable& table) {
  out << indent << group << " () {\n";
  for (const auto& vector : table.vectors) {
    if (vector.time.size() < 2 || vector.time.size() != vector.current.size())
      throw Error(group + ": vector at slew " + number(vector.slew) + " and load " + number(vector.load) + " is empty");
    out << indent << "  vector (\"vorcc_output_current\") {\n";
    out << indent << "    reference_time : " << number(vector.referenceTime) << ";\n";
    out << indent << "    index_1 (\"" << number(vector.slew) << "\");\n";
    out << indent << "    index_2 (\"" << number(vector.load) << "\");\n";
    out << indent << "    index_3 (\"" << numberList(vector.time) << "\");\n";
    out << indent << "    values (\"" << numberList(vector.current) << "\");\n";
    out << indent << "  }\n";
  }
  out << indent << "}\n";
}

void writeReceiver(std::ostringstream& out, const std::string& indent, const ReceiverCapacitance& receiver) {
  const std::pair<const char*, const Table1*> tables[] = {{"receiver_capacitance1_rise", &receiver.c1Rise},
                                                          {"receiver_capacitance1_fall", &receiver.c1Fall},
                                                          {"receiver_capacitance2_rise", &receiver.c2Rise},
                                                          {"receiver_capacitance2_fall", &receiver.c2Fall}};
  out << indent << "receiver_capacitance () {\n";
  for (const auto& [name, table] : tables) {
    if (table->values.size() != table->index1.size() || table->values.empty())
      throw Error(std::string(name) + ": values do not match the slews");
    out << indent << "  " << name << " (\"" << sizedTemplate("vorcc_receiver_cap", table->index1.size()) << "\") {\n";
    out << indent << "    index_1 (\"" << numberList(table->index1) << "\");\n";
    out << indent << "    values (\"" << numberList(table->values) << "\");\n";
    out << indent << "  }\n";
  }
  out << indent << "}\n";
}

bool hasVoltage(const HeaderInfo& header, const std::string& name) {
  for (const auto& entry : header.voltageMaps)
    if (entry.name == name) return true;
  return false;
}

// A table of an input pin's group, whose error names the group
template <typename Table>
void writeInputTable(std::ostringstream& out, const std::string& where, const char* group, const char* templateName,
                     const Table& table) {
  try {
    writeTable(out, "        ", group, templateName, table);
  } catch (const Error& error) {
    throw Error(where + ", " + group + ": " + error.what());
  }
}

bool isPulse(const ConstraintData& constraint) { return constraint.timingType == "min_pulse_width"; }

const std::set<std::string> checkTypes = {"setup_rising",    "setup_falling",   "hold_rising",
                                          "hold_falling",    "recovery_rising", "recovery_falling",
                                          "removal_rising",  "removal_falling", "min_pulse_width"};

const std::set<std::string> delayTypes = {"combinational", "three_state_enable", "three_state_disable",
                                          "rising_edge", "clear"};

// Largest slew of an axis, for a table that may still be empty before its check
void widen(double& limit, const std::vector<double>& axis) {
  if (!axis.empty()) limit = std::max(limit, axis.back());
}

// Slew limit of an input pin over every timing table that indexes its slew
double slewLimit(const CellData& cell, const InputPinData& pin) {
  double limit = 0;
  for (const auto& output : cell.outputs)
    for (const auto& arc : output.arcs) {
      if (arc.relatedPin != pin.name) continue;
      if (arc.rise) widen(limit, arc.cellRise.index1);
      if (arc.fall) widen(limit, arc.cellFall.index1);
    }
  for (const auto& constraint : pin.constraints) {
    if (constraint.riseConstraint) widen(limit, constraint.riseConstraint->index2);
    if (constraint.fallConstraint) widen(limit, constraint.fallConstraint->index2);
    if (constraint.risePulse) widen(limit, constraint.risePulse->index1);
    if (constraint.fallPulse) widen(limit, constraint.fallPulse->index1);
  }
  for (const auto& other : cell.inputs)
    for (const auto& constraint : other.constraints) {
      if (constraint.relatedPin != pin.name || isPulse(constraint)) continue;
      if (constraint.riseConstraint) widen(limit, constraint.riseConstraint->index1);
      if (constraint.fallConstraint) widen(limit, constraint.fallConstraint->index1);
    }
  return limit;
}

bool hasInput(const CellData& cell, const std::string& name) {
  return std::any_of(cell.inputs.begin(), cell.inputs.end(), [&](const InputPinData& pin) { return pin.name == name; });
}

void writeFlipFlop(std::ostringstream& out, const CellData& cell) {
  const FlipFlopData& ff = *cell.ff;
  if (ff.state.empty() || ff.stateNegated.empty() || ff.clockedOn.empty() || ff.nextState.empty())
    throw Error(cell.name + ": ff group needs both state names, clocked_on and next_state");
  out << "    ff (\"" << ff.state << "\",\"" << ff.stateNegated << "\") {\n";
  out << "      clocked_on : \"" << ff.clockedOn << "\";\n";
  out << "      next_state : \"" << ff.nextState << "\";\n";
  if (!ff.clear.empty()) out << "      clear : \"" << ff.clear << "\";\n";
  if (!ff.preset.empty()) out << "      preset : \"" << ff.preset << "\";\n";
  out << "    }\n";
}

void writeConstraint(std::ostringstream& out, const CellData& cell, const InputPinData& pin,
                     const ConstraintData& constraint) {
  const std::string where = cell.name + ": " + constraint.timingType + " group of " + pin.name + " to " +
                            (constraint.relatedPin.empty() ? "no related pin" : constraint.relatedPin);
  if (!checkTypes.count(constraint.timingType))
    throw Error(cell.name + ": timing_type " + constraint.timingType + " on input " + pin.name + " is not written");
  if (constraint.when.empty() != constraint.sdfCond.empty()) throw Error(where + " needs when and sdf_cond together");

  // A pulse is timed on the pin itself, every other check against another input
  const bool pulse = isPulse(constraint);
  if (pulse && constraint.relatedPin != pin.name) throw Error(where + ": a pulse width is related to its own pin");
  if (!pulse && (constraint.relatedPin == pin.name || !hasInput(cell, constraint.relatedPin)))
    throw Error(where + ": the related pin must be another input of the cell");
  if (pulse && (constraint.riseConstraint || constraint.fallConstraint))
    throw Error(where + " holds a two-dimensional table");
  if (!pulse && (constraint.risePulse || constraint.fallPulse)) throw Error(where + " holds a pulse width table");
  if (!constraint.riseConstraint && !constraint.fallConstraint && !constraint.risePulse && !constraint.fallPulse)
    throw Error(where + " holds no table");

  out << "      timing () {\n";
  out << "        related_pin : \"" << constraint.relatedPin << "\";\n";
  out << "        timing_type : " << constraint.timingType << ";\n";
  if (!constraint.when.empty()) {
    out << "        when : \"" << constraint.when << "\";\n";
    out << "        sdf_cond : \"" << constraint.sdfCond << "\";\n";
  }
  if (constraint.riseConstraint)
    writeInputTable(out, where, "rise_constraint", "vorcc_constraint", *constraint.riseConstraint);
  if (constraint.fallConstraint)
    writeInputTable(out, where, "fall_constraint", "vorcc_constraint", *constraint.fallConstraint);
  if (constraint.risePulse) writeInputTable(out, where, "rise_constraint", "vorcc_pulse", *constraint.risePulse);
  if (constraint.fallPulse) writeInputTable(out, where, "fall_constraint", "vorcc_pulse", *constraint.fallPulse);
  out << "      }\n";
}

void writeInputPower(std::ostringstream& out, const std::string& cell, const std::string& pin,
                     const InputPowerData& power) {
  out << "      internal_power () {\n";
  if (!power.when.empty()) out << "        when : \"" << power.when << "\";\n";
  const std::string where = cell + ": internal power of input " + pin;
  writeInputTable(out, where, "rise_power", "vorcc_power_input", power.risePower);
  writeInputTable(out, where, "fall_power", "vorcc_power_input", power.fallPower);
  out << "      }\n";
}

// An edge that a group leaves out must come with no data, which would otherwise be dropped unseen
void checkAbsentEdge(const std::string& where, const char* edge, const Table2& delay, const Table2& transition,
                     const CcsTable* vectors) {
  if (!delay.values.empty() || !transition.values.empty() || (vectors && !vectors->vectors.empty()))
    throw Error(where + " leaves out the " + edge + " edge but holds " + edge + " tables");
}

void checkOutputArc(const CellData& cell, const OutputPinData& output, const ArcData& arc) {
  const std::string where = cell.name + ": " + arc.timingType + " group of " + arc.relatedPin + " to " + output.name;
  if (!delayTypes.count(arc.timingType))
    throw Error(cell.name + ": timing_type " + arc.timingType + " is not written");
  if (!arc.rise && !arc.fall) throw Error(where + " holds neither output edge");
  if (!arc.when.empty() && arc.sdfCond.empty())
    throw Error(cell.name + ": a when group of " + arc.relatedPin + " has no sdf_cond");
  if (arc.when.empty() && !arc.sdfCond.empty()) throw Error(where + " has an sdf_cond without a when");
  if (!arc.rise) checkAbsentEdge(where, "rise", arc.cellRise, arc.riseTransition, &arc.currentRise);
  if (!arc.fall) checkAbsentEdge(where, "fall", arc.cellFall, arc.fallTransition, &arc.currentFall);

  // Clocked and clear groups belong to a flip-flop, with the senses the kit writes
  if (arc.timingType == "rising_edge" || arc.timingType == "clear") {
    if (!cell.ff)
      throw Error(cell.name + ": timing_type " + arc.timingType + " is not written on a cell without an ff group");
    if (arc.timingType == "rising_edge" && arc.timingSense != "non_unate")
      throw Error(where + " is " + arc.timingSense + ", not non_unate");
  }
  if (arc.timingType == "clear") {
    const std::string& clear = cell.ff->clear;
    if (clear.empty()) throw Error(where + ": the ff group has no clear");
    if (clear == "!" + arc.relatedPin && arc.timingSense != "positive_unate")
      throw Error(where + " is " + arc.timingSense + ", not positive_unate for the active-low clear " + clear);
    if (clear == arc.relatedPin && arc.timingSense != "negative_unate")
      throw Error(where + " is " + arc.timingSense + ", not negative_unate for the active-high clear " + clear);
  }
}

}

std::string writeCell(const CellData& cell, const HeaderInfo& header) {
  for (const char* supply : {"VPWR", "VGND", "VPB", "VNB"})
    if (!hasVoltage(header, supply)) throw Error("library header has no voltage_map for " + std::string(supply));
  std::ostringstream out;
  out << "  cell (\"" << cell.name << "\") {\n";
  out << "    area : " << number(cell.area) << ";\n";

  // Leakage per input state
  double total = 0;
  for (const auto& state : cell.leakage) total += state.power;
  if (cell.leakage.empty()) throw Error(cell.name + ": no leakage states");
  out << "    cell_leakage_power : " << number(total / cell.leakage.size()) << ";\n";
  for (const auto& state : cell.leakage) {
    out << "    leakage_power () {\n";
    out << "      when : \"" << state.when << "\";\n";
    out << "      value : " << number(state.power) << ";\n";
    out << "    }\n";
  }

  // Storage of a flip-flop
  if (cell.ff) writeFlipFlop(out, cell);

  // Supply pins
  out << "    pg_pin (\"VGND\") {\n      pg_type : primary_ground;\n      voltage_name : \"VGND\";\n"
         "      related_bias_pin : \"VNB\";\n    }\n";
  out << "    pg_pin (\"VNB\") {\n      pg_type : pwell;\n      voltage_name : \"VNB\";\n"
         "      physical_connection : device_layer;\n    }\n";
  out << "    pg_pin (\"VPB\") {\n      pg_type : nwell;\n      voltage_name : \"VPB\";\n"
         "      physical_connection : device_layer;\n    }\n";
  out << "    pg_pin (\"VPWR\") {\n      pg_type : primary_power;\n      voltage_name : \"VPWR\";\n"
         "      related_bias_pin : \"VPB\";\n    }\n";

  // Input pins, whose slew limit is the largest slew of the timing tables that index it
  for (const auto& pin : cell.inputs) {
    const double maxSlew = slewLimit(cell, pin);
    out << "    pin (\"" << pin.name << "\") {\n";
    out << "      direction : input;\n";
    if (pin.clock) out << "      clock : true;\n";
    out << "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n";
    out << "      capacitance : " << number(0.5 * (pin.riseCapacitance + pin.fallCapacitance)) << ";\n";
    out << "      rise_capacitance : " << number(pin.riseCapacitance) << ";\n";
    out << "      fall_capacitance : " << number(pin.fallCapacitance) << ";\n";
    if (maxSlew > 0) out << "      max_transition : " << number(maxSlew) << ";\n";
    if (pin.receiver) writeReceiver(out, "      ", *pin.receiver);
    for (const auto& constraint : pin.constraints) writeConstraint(out, cell, pin, constraint);
    for (const auto& power : pin.power) writeInputPower(out, cell.name, pin.name, power);
    out << "    }\n";
  }

  // Output pins with their arcs
  for (const auto& output : cell.outputs) {
    for (const auto& arc : output.arcs) checkOutputArc(cell, output, arc);
    double maxLoad = 0;
    for (const auto& arc : output.arcs) {
      if (arc.rise) widen(maxLoad, arc.cellRise.index2);
      if (arc.fall) widen(maxLoad, arc.cellFall.index2);
    }
    out << "    pin (\"" << output.name << "\") {\n";
    out << "      direction : output;\n";
    out << "      function : \"" << output.function << "\";\n";
    out << "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n";
    out << "      power_down_function : \"(!VPWR + VGND)\";\n";
    if (!output.threeState.empty()) {
      if (!(output.riseCapacitance > 0) || !(output.fallCapacitance > 0))
        throw Error(cell.name + ": three-state output " + output.name + " has no capacitance with its driver off");
      out << "      three_state : \"" << output.threeState << "\";\n";
      out << "      capacitance : " << number(0.5 * (output.riseCapacitance + output.fallCapacitance)) << ";\n";
      out << "      rise_capacitance : " << number(output.riseCapacitance) << ";\n";
      out << "      fall_capacitance : " << number(output.fallCapacitance) << ";\n";
    }
    if (maxLoad > 0) out << "      max_capacitance : " << number(maxLoad) << ";\n";
    for (const auto& arc : output.arcs) {
      out << "      timing () {\n";
      out << "        related_pin : \"" << arc.relatedPin << "\";\n";
      out << "        timing_sense : " << arc.timingSense << ";\n";
      const bool released = arc.timingType == "three_state_disable";
      out << "        timing_type : " << arc.timingType << ";\n";
      if (!arc.when.empty()) {
        out << "        when : \"" << arc.when << "\";\n";
        out << "        sdf_cond : \"" << arc.sdfCond << "\";\n";
      }
      if (arc.rise && arc.outputCapacitanceRise)
        out << "        " << cOutRiseAttribute << " : " << number(*arc.outputCapacitanceRise) << ";\n";
      if (arc.fall && arc.outputCapacitanceFall)
        out << "        " << cOutFallAttribute << " : " << number(*arc.outputCapacitanceFall) << ";\n";

      // A released output floats, so its slew is the scalar zero that Liberty's readers expect
      if (arc.rise) {
        writeTable(out, "        ", "cell_rise", "vorcc_delay", arc.cellRise);
        if (released) out << "        rise_transition (\"scalar\") {\n          values (\"0\");\n        }\n";
        else writeTable(out, "        ", "rise_transition", "vorcc_delay", arc.riseTransition);
      }
      if (arc.fall) {
        writeTable(out, "        ", "cell_fall", "vorcc_delay", arc.cellFall);
        if (released) out << "        fall_transition (\"scalar\") {\n          values (\"0\");\n        }\n";
        else writeTable(out, "        ", "fall_transition", "vorcc_delay", arc.fallTransition);
      }

      // No vector describes a released output's move
      if (!released && arc.rise) writeVectors(out, "        ", "output_current_rise", arc.currentRise);
      if (!released && arc.fall) writeVectors(out, "        ", "output_current_fall", arc.currentFall);
      out << "      }\n";
    }
    for (const auto& power : output.power) {
      if (!power.rise && !power.fall)
        throw Error(cell.name + ": internal power of " + power.relatedPin + " to " + output.name +
                    " holds neither output edge");
      if ((!power.rise && !power.risePower.values.empty()) || (!power.fall && !power.fallPower.values.empty()))
        throw Error(cell.name + ": internal power of " + power.relatedPin + " to " + output.name +
                    " holds a table of an edge it leaves out");
      out << "      internal_power () {\n";
      out << "        related_pin : \"" << power.relatedPin << "\";\n";
      if (!power.when.empty()) out << "        when : \"" << power.when << "\";\n";
      if (power.rise) writeTable(out, "        ", "rise_power", "vorcc_power", power.risePower);
      if (power.fall) writeTable(out, "        ", "fall_power", "vorcc_power", power.fallPower);
      out << "      }\n";
    }
    out << "    }\n";
  }
  out << "  }\n";
  return out.str();
}

}
