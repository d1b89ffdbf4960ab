// Liberty timing model reader
#pragma once
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "liberty/table_model.h"

namespace vorcc::liberty {

// One output_current vector (ns, pF, ns, ns, mA)
struct CurrentVector {
  double slew = 0;
  double load = 0;
  double referenceTime = 0;
  std::vector<double> time;
  std::vector<double> current;
};

struct CcsTable {
  std::vector<CurrentVector> vectors;

  // Sorted distinct grid values that the vectors span
  std::vector<double> slews() const;
  std::vector<double> loads() const;

  // Vector at a grid point, matched to a relative 1e-9
  const CurrentVector& at(double slew, double load) const;
};

struct TimingArc {
  std::string pin;
  std::string relatedPin;
  std::string timingSense;
  std::string timingType;
  std::string when;
  std::optional<Table2> cellRise;
  std::optional<Table2> cellFall;
  std::optional<Table2> riseTransition;
  std::optional<Table2> fallTransition;
  std::optional<CcsTable> currentRise;
  std::optional<CcsTable> currentFall;
  std::optional<double> outputCapacitanceRise, outputCapacitanceFall;  // C_out (pF), the library's own attributes

  // Checks on an input pin (pin is the constrained pin), in ns. A setup, hold,
  // recovery or removal table runs over the related pin's slew (index1) and
  // the constrained pin's slew (index2). A min_pulse_width table runs over the
  // pin's own slew, rise for the high pulse and fall for the low pulse.
  std::optional<Table2> riseConstraint, fallConstraint;
  std::optional<Table1> risePulse, fallPulse;
};

// Receiver capacitance (pF) over input slew (ns)
struct ReceiverCapacitance {
  Table1 c1Rise;
  Table1 c1Fall;
  Table1 c2Rise;
  Table1 c2Fall;
};

struct PinModel {
  std::string name;
  std::string direction;
  double capacitance = 0;
  double riseCapacitance = 0;
  double fallCapacitance = 0;
  std::optional<double> maxCapacitance;
  std::optional<ReceiverCapacitance> receiver;
  bool clock = false;
};

// One internal_power group, in pJ. An output's group names the input it is
// related to and runs over that input's slew (index1) and the output's load
// (index2). An input's own group runs over its slew alone and may have no
// related_pin. Either may carry a when.
struct InternalPower {
  std::string pin, relatedPin, when;
  std::optional<Table2> rise, fall;
  std::optional<Table1> inputRise, inputFall;
  int line = 0;
};

struct CellModel {
  // ff group, clear and preset empty when absent
  struct FlipFlopModel {
    std::string state, stateNegated, clockedOn, nextState, clear, preset;
  };

  std::string name;
  std::vector<PinModel> pins;
  std::vector<TimingArc> arcs;
  std::vector<InternalPower> power;
  std::optional<FlipFlopModel> ff;

  // Throws when no arc or more than one arc matches
  const TimingArc& arc(const std::string& pin, const std::string& relatedPin) const;
  const TimingArc& arc(const std::string& pin, const std::string& relatedPin, const std::string& timingType) const;

  // Every arc of the pin pair, in file order
  std::vector<const TimingArc*> arcsBetween(const std::string& pin, const std::string& relatedPin) const;
  const PinModel& pin(const std::string& name) const;
};

// Every value is held in ns, pF, mA and pJ. The unit fields give the file's
// own units in those terms (timeUnitNs = 0.001 for a library in ps). Liberty
// gives internal power in capacitive_load_unit times voltage_unit squared.
struct LibraryModel {
  std::string name;
  double timeUnitNs = 1;
  double capacitanceUnitPf = 1;
  double currentUnitMa = 1;
  double energyUnitPj = 1;
  std::vector<CellModel> cells;

  const CellModel& cell(const std::string& name) const;
};

// Reads every cell, or only the named ones, each of which must be there
LibraryModel readLibrary(const std::filesystem::path& file, const std::vector<std::string>& cells = {});
LibraryModel readLibraryText(const std::string& text, const std::string& sourceName,
                             const std::vector<std::string>& cells = {});

}
