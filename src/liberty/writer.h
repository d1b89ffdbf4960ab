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

// ff group of a flip-flop, with Liberty's own attribute names
struct FlipFlopData {
  std::string state, stateNegated;   // "IQ", "IQ_N"
  std::string clockedOn, nextState;
  std::string clear, preset;          // empty when absent
};

// A timing check on an input pin: setup_rising, hold_rising, recovery_rising
// or removal_rising over the related pin's slew (index_1) and this pin's own
// slew (index_2), or min_pulse_width over this pin's own slew. An absent
// table is not written (recovery and removal of an active-low reset hold a
// rise_constraint only).
struct ConstraintData {
  std::string relatedPin;
  std::string timingType;
  std::string when, sdfCond;  // both or neither
  std::optional<Table2> riseConstraint, fallConstraint;  // ns
  std::optional<Table1> risePulse, fallPulse;  // min_pulse_width: high pulse (rise_constraint), low pulse (fall_constraint), ns
};

// Internal power of an input pin while no output switches (pJ over its own slew, ns)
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
  std::vector<ConstraintData> constraints;
  std::vector<InputPowerData> power;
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
  bool rise = true, fall = true;
};

// Internal power of one related pin, in pJ
struct PowerData {
  std::string relatedPin;
  std::string when;  // empty unless the pin pair has two senses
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
  std::vector<InputPinData> inputs;
  std::vector<OutputPinData> outputs;
  std::optional<FlipFlopData> ff;
};

// One cell group, written with Liberty's own names and the library's units
// (ns, pF, pJ, nW)
std::string writeCell(const CellData& cell, const HeaderInfo& header);

}
