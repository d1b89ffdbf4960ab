// Cell Liberty writer
#include "liberty/writer.h"

#include <cstdio>
#include <sstream>

#include "common/error.h"
#include "liberty/header.h"

namespace vorcc::liberty {

using characterise::CellResult;
using characterise::Table;

static std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.7g", value);
  return buffer;
}

std::string numberList(const std::vector<double>& values) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + number(value);
  return text;
}

static void writeTable(std::ostringstream& out, const std::string& indent, const std::string& group,
                       const std::string& templateName, const Table& table) {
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

static void writeVectors(std::ostringstream& out, const std::string& indent, const std::string& group,
                         const std::vector<std::vector<characterise::OutputVector>>& vectors) {
  out << indent << group << " () {\n";
  for (const auto& row : vectors)
    for (const auto& vector : row) {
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

static void writeReceiver(std::ostringstream& out, const std::string& indent,
                          const characterise::ReceiverTables& receiver) {
  std::pair<const char*, const std::vector<double>*> tables[] = {{"receiver_capacitance1_rise", &receiver.c1Rise},
                                                                 {"receiver_capacitance1_fall", &receiver.c1Fall},
                                                                 {"receiver_capacitance2_rise", &receiver.c2Rise},
                                                                 {"receiver_capacitance2_fall", &receiver.c2Fall}};
  out << indent << "receiver_capacitance () {\n";
  for (const auto& [name, values] : tables) {
    if (values->size() != receiver.slews.size() || values->empty())
      throw Error(std::string(name) + ": values do not match the slews");
    out << indent << "  " << name << " (\"vorcc_receiver_cap\") {\n";
    out << indent << "    index_1 (\"" << numberList(receiver.slews) << "\");\n";
    out << indent << "    values (\"" << numberList(*values) << "\");\n";
    out << indent << "  }\n";
  }
  out << indent << "}\n";
}

static bool hasVoltage(const HeaderInfo& header, const std::string& name) {
  for (const auto& entry : header.voltageMaps)
    if (entry.name == name) return true;
  return false;
}

std::string writeCell(const CellResult& cell, const HeaderInfo& header) {
  if (!cell.failure.empty()) throw Error(cell.spec.name + ": not written, " + cell.failure);
  for (const char* supply : {"VPWR", "VGND", "VPB", "VNB"})
    if (!hasVoltage(header, supply)) throw Error("library header has no voltage_map for " + std::string(supply));
  std::ostringstream out;
  out << "  cell (\"" << cell.spec.name << "\") {\n";
  out << "    area : " << number(cell.spec.areaUm2) << ";\n";

  // Leakage per input state
  double total = 0;
  for (const auto& state : cell.leakage) total += state.power;
  if (cell.leakage.empty()) throw Error(cell.spec.name + ": no leakage states");
  out << "    cell_leakage_power : " << number(total / cell.leakage.size()) << ";\n";
  for (const auto& state : cell.leakage) {
    out << "    leakage_power () {\n";
    out << "      when : \"" << characterise::whenString(state.inputs) << "\";\n";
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

  // Input pins
  for (const auto& pin : cell.spec.inputs) {
    const auto& capacitance = cell.capacitance.at(pin);
    double maxSlew = 0;
    for (const auto& arc : cell.arcs)
      if (arc.arc.pin == pin) maxSlew = std::max(maxSlew, arc.cellRise.index1.back());
    out << "    pin (\"" << pin << "\") {\n";
    out << "      direction : input;\n";
    out << "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n";
    out << "      capacitance : " << number(0.5 * (capacitance.rise + capacitance.fall)) << ";\n";
    out << "      rise_capacitance : " << number(capacitance.rise) << ";\n";
    out << "      fall_capacitance : " << number(capacitance.fall) << ";\n";
    if (maxSlew > 0) out << "      max_transition : " << number(maxSlew) << ";\n";
    for (const auto& arc : cell.arcs)
      if (arc.arc.pin == pin) {
        writeReceiver(out, "      ", arc.receiver);
        break;
      }
    out << "    }\n";
  }

  // Output pins with their arcs
  for (const auto& output : cell.spec.outputs) {
    double maxLoad = 0;
    for (const auto& arc : cell.arcs)
      if (arc.arc.output == output.name) maxLoad = std::max(maxLoad, arc.cellRise.index2.back());
    out << "    pin (\"" << output.name << "\") {\n";
    out << "      direction : output;\n";
    out << "      function : \"" << output.function.text() << "\";\n";
    out << "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n";
    out << "      power_down_function : \"(!VPWR + VGND)\";\n";
    if (maxLoad > 0) out << "      max_capacitance : " << number(maxLoad) << ";\n";
    for (const auto& arc : cell.arcs) {
      if (arc.arc.output != output.name) continue;
      out << "      timing () {\n";
      out << "        related_pin : \"" << arc.arc.pin << "\";\n";
      out << "        timing_sense : " << characterise::senseName(arc.arc.sense) << ";\n";
      out << "        timing_type : combinational;\n";
      writeTable(out, "        ", "cell_rise", "vorcc_delay", arc.cellRise);
      writeTable(out, "        ", "rise_transition", "vorcc_delay", arc.riseTransition);
      writeTable(out, "        ", "cell_fall", "vorcc_delay", arc.cellFall);
      writeTable(out, "        ", "fall_transition", "vorcc_delay", arc.fallTransition);
      writeVectors(out, "        ", "output_current_rise", arc.riseVectors);
      writeVectors(out, "        ", "output_current_fall", arc.fallVectors);
      out << "      }\n";
    }
    for (const auto& arc : cell.arcs) {
      if (arc.arc.output != output.name) continue;
      out << "      internal_power () {\n";
      out << "        related_pin : \"" << arc.arc.pin << "\";\n";
      writeTable(out, "        ", "rise_power", "vorcc_power", arc.risePower);
      writeTable(out, "        ", "fall_power", "vorcc_power", arc.fallPower);
      out << "      }\n";
    }
    out << "    }\n";
  }
  out << "  }\n";
  return out.str();
}

}
