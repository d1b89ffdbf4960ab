// Cell Liberty writer
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "liberty/table_model.h"

namespace vorcc::liberty {

struct HeaderInfo;

// Leakage in one input state (nW)
struct LeakageData {
  std::string when;
  double power = 0;
};

struct InputPinData {
  std::string name;
  double riseCapacitance = 0;  // pF
  double fallCapacitance = 0;
  std::optional<ReceiverCapacitance> receiver;
};

// One timing group: delay and transition tables in ns, vectors in row order
// of the grid. A group with a when holds the states it allows. A
// three_state_disable group has delays only.
struct ArcData {
  std::string relatedPin;
  std::string timingSense;
  std::string when, sdfCond;  // empty for the default group
  Table2 cellRise, riseTransition, cellFall, fallTransition;
  CcsTable currentRise, currentFall;
  std::string timingType = "combinational";
};

// Internal power of one related pin, in pJ
struct PowerData {
  std::string relatedPin;
  std::string when;  // empty unless the pin pair has two senses
  Table2 risePower, fallPower;
};

struct OutputPinData {
  std::string name;
  std::string function;
  std::vector<ArcData> arcs;
  std::vector<PowerData> power;
  std::string threeState;  // empty for an output that always drives
  double riseCapacitance = 0, fallCapacitance = 0;  // pF, of a three-state output with its driver off
};

struct CellData {
  std::string name;
  double area = 0;  // um2
  std::vector<LeakageData> leakage;
  std::vector<InputPinData> inputs;
  std::vector<OutputPinData> outputs;
};

// One cell group, written with Liberty's own names and the library's units
// (ns, pF, pJ, nW)
std::string writeCell(const CellData& cell, const HeaderInfo& header);

}
