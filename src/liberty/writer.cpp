// Cell Liberty writer
#include "liberty/writer.h"

#include <algorithm>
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
  out << indent << group << " (\"" << templateName << "\") {\n";
  out << indent << "  index_1 (\"" << numberList(table.index1) << "\");\n";
  out << indent << "  index_2 (\"" << numberList(table.index2) << "\");\n";
  out << indent << "  values ( \\\n";
  for (size_t i = 0; i < table.values.size(); ++i)
    out << indent << "    \"" << numberList(table.values[i]) << "\"" << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
  out << indent << "  );\n";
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
    out << indent << "  " << name << " (\"vorcc_receiver_cap\") {\n";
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

  // Supply pins
  out << "    pg_pin (\"VGND\") {\n      pg_type : primary_ground;\n      voltage_name : \"VGND\";\n"
         "      related_bias_pin : \"VNB\";\n    }\n";
  out << "    pg_pin (\"VNB\") {\n      pg_type : pwell;\n      voltage_name : \"VNB\";\n"
         "      physical_connection : device_layer;\n    }\n";
  out << "    pg_pin (\"VPB\") {\n      pg_type : nwell;\n      voltage_name : \"VPB\";\n"
         "      physical_connection : device_layer;\n    }\n";
  out << "    pg_pin (\"VPWR\") {\n      pg_type : primary_power;\n      voltage_name : \"VPWR\";\n"
         "      related_bias_pin : \"VPB\";\n    }\n";

  // Input pins, whose slew limit is the largest of their arcs' grids
  for (const auto& pin : cell.inputs) {
    double maxSlew = 0;
    for (const auto& output : cell.outputs)
      for (const auto& arc : output.arcs)
        if (arc.relatedPin == pin.name) maxSlew = std::max(maxSlew, arc.cellRise.index1.back());
    out << "    pin (\"" << pin.name << "\") {\n";
    out << "      direction : input;\n";
    out << "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n";
    out << "      capacitance : " << number(0.5 * (pin.riseCapacitance + pin.fallCapacitance)) << ";\n";
    out << "      rise_capacitance : " << number(pin.riseCapacitance) << ";\n";
    out << "      fall_capacitance : " << number(pin.fallCapacitance) << ";\n";
    if (maxSlew > 0) out << "      max_transition : " << number(maxSlew) << ";\n";
    if (pin.receiver) writeReceiver(out, "      ", *pin.receiver);
    out << "    }\n";
  }

  // Output pins with their arcs
  for (const auto& output : cell.outputs) {
    double maxLoad = 0;
    for (const auto& arc : output.arcs) maxLoad = std::max(maxLoad, arc.cellRise.index2.back());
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
      bool released = arc.timingType == "three_state_disable";
      if (arc.timingType != "combinational" && arc.timingType != "three_state_enable" && !released)
        throw Error(cell.name + ": timing_type " + arc.timingType + " is not written");
      out << "        timing_type : " << arc.timingType << ";\n";
      if (!arc.when.empty()) {
        if (arc.sdfCond.empty()) throw Error(cell.name + ": a when group of " + arc.relatedPin + " has no sdf_cond");
        out << "        when : \"" << arc.when << "\";\n";
        out << "        sdf_cond : \"" << arc.sdfCond << "\";\n";
      }
      // A released output floats, so its slew is the scalar zero that Liberty's readers expect
      writeTable(out, "        ", "cell_rise", "vorcc_delay", arc.cellRise);
      if (released) out << "        rise_transition (\"scalar\") {\n          values (\"0\");\n        }\n";
      else writeTable(out, "        ", "rise_transition", "vorcc_delay", arc.riseTransition);
      writeTable(out, "        ", "cell_fall", "vorcc_delay", arc.cellFall);
      if (released) out << "        fall_transition (\"scalar\") {\n          values (\"0\");\n        }\n";
      else writeTable(out, "        ", "fall_transition", "vorcc_delay", arc.fallTransition);
      // No vector describes a released output's move
      if (!released) writeVectors(out, "        ", "output_current_rise", arc.currentRise);
      if (!released) writeVectors(out, "        ", "output_current_fall", arc.currentFall);
      out << "      }\n";
    }
    for (const auto& power : output.power) {
      out << "      internal_power () {\n";
      out << "        related_pin : \"" << power.relatedPin << "\";\n";
      if (!power.when.empty()) out << "        when : \"" << power.when << "\";\n";
      writeTable(out, "        ", "rise_power", "vorcc_power", power.risePower);
      writeTable(out, "        ", "fall_power", "vorcc_power", power.fallPower);
      out << "      }\n";
    }
    out << "    }\n";
  }
  out << "  }\n";
  return out.str();
}

}
