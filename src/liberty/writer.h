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

// ff group, in Liberty's own terms
struct FlipFlopData {
  std::string state, stateNegated;  // "IQ", "IQ_N"
  std::string clockedOn, nextState;
  std::string clear, preset;  // empty when absent
};

// Check group of an input pin, in ns. Setup, hold, recovery and removal
// tables run over the related pin's slew (index_1) and the pin's own slew
// (index_2). A min_pulse_width group is related to the pin itself and holds
// 1-D tables over its slew, the high pulse as rise_constraint and the low
// pulse as fall_constraint. Only the tables that are present are written, so
// the recovery of an active-low reset can hold a rise_constraint alone.
struct ConstraintData {
  std::string relatedPin;
  std::string timingType;
  std::string when, sdfCond;  // both or neither
  std::optional<Table2> riseConstraint, fallConstraint;
  std::optional<Table1> risePulse, fallPulse;
};

// Internal power of an input pin that switches no output, in pJ over its own slew
struct InputPowerData {
  std::string when;
  Table1 risePower, fallPower;
};

struct InputPinData {
  std::string name;
  double riseCapacitance = 0;  // pF
  double fallCapacitance = 0;
  std::optional<ReceiverCapacitance> receiver;
  bool clock = false;
  std::vector<ConstraintData> constraints{};
  std::vector<InputPowerData> power{};
};

// One timing group: delay and transition tables in ns, vectors in row order
// of the grid. A group with a when holds the states it allows. A
// three_state_disable group has delays only. rise and fall say which output
// edges the group holds, and an absent edge's tables must be left empty (the
// clear group of an active-low reset holds the fall alone).
struct ArcData {
  std::string relatedPin;
  std::string timingSense;
  std::string when, sdfCond;  // empty for the default group
  Table2 cellRise, riseTransition, cellFall, fallTransition;
  CcsTable currentRise, currentFall;
  std::string timingType = "combinational";
  bool rise = true, fall = true;
  std::optional<double> outputCapacitanceRise{}, outputCapacitanceFall{};  // C_out, pF, by output edge
};

// Internal power of one related pin, in pJ, with the edges as in ArcData
struct PowerData {
  std::string relatedPin;
  std::string when;  // empty unless the pin pair has two senses or several side states
  Table2 risePower, fallPower;
  bool rise = true, fall = true;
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
  std::optional<FlipFlopData> ff;
  std::vector<InputPinData> inputs;
  std::vector<OutputPinData> outputs;
};

// One cell group, written with Liberty's own names and the library's units
// (ns, pF, pJ, nW)
std::string writeCell(const CellData& cell, const HeaderInfo& header);

}
