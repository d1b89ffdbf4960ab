// Cell descriptions
#pragma once
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "characterise/function.h"

namespace vorcc::characterise {

struct OutputPin {
  std::string name;
  Function function;
  std::optional<Function> threeState;  // true where the driver is off
  // A three-state output's own capacitance with the driver off, by edge (pF).
  // OpenSTA adds it to the net's load, so a table's load index holds it and
  // the ideal load of a run is the index less this.
  double ownRise = 0, ownFall = 0;
};

// ff group of a flip-flop: the state variables that outputs name, the clock
// pin whose rising edge stores next_state, and an asynchronous clear
struct FlipFlop {
  std::string state = "IQ", stateNegated = "IQ_N";
  std::string clockedOn;
  std::optional<Function> nextState;
  std::optional<Function> clear;  // true while the state is held at 0
};

struct CellSpec {
  std::string name;
  std::vector<std::string> inputs;
  std::vector<OutputPin> outputs;
  std::vector<std::string> ports;  // .subckt order of the netlist
  double areaUm2 = 0;
  double windowKohm = 5;  // drive resistance guess that sizes the first transient window
  std::optional<FlipFlop> ff;
};

inline const std::vector<std::string>& supplyPins() {
  static const std::vector<std::string> pins = {"VGND", "VNB", "VPB", "VPWR"};
  return pins;
}

CellSpec readCellSpec(const std::filesystem::path& toml);

// Words of each line of the .subckt of that name, its .subckt line first,
// continuation lines joined and comments dropped, up to its .ends; empty
// when the file holds no such .subckt
std::vector<std::vector<std::string>> subcktLines(const std::string& spiceText, const std::string& cell);

// Port order of the .subckt of that name in a SPICE file
std::vector<std::string> subcktPorts(const std::string& spiceText, const std::string& cell);

// Width times height of the MACRO in a LEF file, in um2
double lefArea(const std::filesystem::path& lef, const std::string& cell);

// Checks that ports, inputs, outputs and functions agree
void checkCell(const CellSpec& cell);

}
