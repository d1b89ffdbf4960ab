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

// One combinational arc: delay and transition tables in ns, vectors in row
// order of the grid, power in pJ
struct ArcData {
  std::string relatedPin;
  std::string timingSense;
  Table2 cellRise, riseTransition, cellFall, fallTransition;
  CcsTable currentRise, currentFall;
  Table2 risePower, fallPower;
};

struct OutputPinData {
  std::string name;
  std::string function;
  std::vector<ArcData> arcs;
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
