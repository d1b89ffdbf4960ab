// Internal power bench
#pragma once
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/reader.h"
#include "spice/waveform.h"

namespace vorcc::characterise {

// An input's slew (ns) and the load index of every output (pF). A point
// without loads judges the input's own internal_power table in the states
// where its edge moves no output.
struct PowerPoint {
  std::string pin;
  double slew = 0;
  std::map<std::string, double> loads;
};

// Reads the points of a cell. A generated file names its cell on a cell line.
// A hand-written list has no cell line, names the cell of each point and may
// hold none of this one.
std::vector<PowerPoint> readPowerPoints(const std::filesystem::path& file, const std::string& cell);

// How one input edge moves an output. rising names the table that holds it:
// rise_power for a rise, an enable to high or a release from low.
struct OutputMove {
  std::string output;
  bool rising = true;
  bool released = false;
  bool enabled = false;
};

// One input edge in one side state, and for a flip-flop one stored value
struct PowerEvent {
  std::string pin;
  std::map<std::string, bool> side;
  bool inputRising = true;
  std::optional<bool> stored;
  std::vector<OutputMove> moves;  // empty when the edge moves no output
};

// Every edge of the pin in every side state, and every stored value that the
// state allows
std::vector<PowerEvent> powerEvents(const CellSpec& cell, const std::string& pin);

// Side levels, then the stored value (B&!CIN, CLK&!D&RESET_B&!SCD&!SCE q1)
std::string eventState(const PowerEvent& event);

// Points of every internal_power table: geometric midpoints of the first,
// middle and last intervals of each axis. A table whose point runs more than
// 12 events takes the first and last intervals, one of more than 24 the last
// alone, and a flip-flop's table one step fewer. The other outputs of a point
// take the midpoint of the mirrored interval of their own load axis, so a cell
// of two outputs gets unequal loads.
std::vector<PowerPoint> choosePowerPoints(const liberty::CellModel& cell, const CellSpec& spec);
std::string powerPointsToml(const std::string& cell, const std::vector<PowerPoint>& points,
                            const std::string& generatedBy);

// Window and settling rule of the reference energy
struct PowerSettings {
  double windowFactor = 3;      // times the characteriser's first window after the edge start
  double settleShare = 0.003;   // of the event's energy
  double settleFloorJ = 6e-17;  // 0.06 fJ, above the 0.04 fJ that a221oi_1's subthreshold tails keep at any window
  double guessSteps = 300;      // the characteriser's first window over the largest time step, as it takes it
  double maxStep = 20e-12;      // s, the characteriser's own limit
  double partShare = 0.25;      // last part of the window, and of the quiet stretch before the edge
};

// A rising output's load current and the factor from the run's load to the
// load index (a three-state output's own capacitance included)
struct RisingLoad {
  std::string column;
  double scale = 1;
};

struct ReferenceSpec {
  std::string input;  // v(PIN)
  double vdd = 0, inputLevel = 0, t0 = 0, quietFrom = 0;
  bool inputRising = true;
  std::vector<RisingLoad> rising;
};

// Parts of the reference energy (J, W, s)
struct ReferenceEnergy {
  double energy = 0, supply = 0, load = 0;
  double before = 0, after = 0;  // static draw of the state before and after the edge
  double middle = 0, end = 0;
  double settleEnergy = 0;       // change of the mean draw between the halves of the last part, times the time since the input's midpoint
};

// Supply energy of VPWR and VPB from the edge start to the window's end, less
// the static draw before the input's midpoint and after it, less VDD times
// each rising output's load charge. Throws spice::WindowTooShort while the
// mean draw still changes between the halves of the last part by more than
// the settling rule allows.
ReferenceEnergy referenceEnergy(const spice::Waveform& wave, const ReferenceSpec& spec,
                                const PowerSettings& settings);

struct EventEnergy {
  PowerEvent event;
  PowerPoint point;
  double energy = 0;  // J
  double window = 0;  // s from the edge start
};

// Simulates every event of each point with the characteriser's decks: a
// point with loads runs the events that move an output, one without loads
// those that move none. A three-state output's deck load is its index less
// the library's capacitance of the pin, given in own.
std::vector<EventEnergy> simulatePowerEvents(const std::string& cell, const std::vector<PowerPoint>& points,
                                             const Settings& settings, const PowerSettings& power,
                                             const std::map<std::string, PinCapacitance>& own);

// One judged figure: an event against the sum of the tables a power tool
// adds for it, or an input's own table against the mean of its quiet states
struct PowerFigure {
  std::string pin, state;
  bool inputRising = true;
  double slew = 0;
  std::map<std::string, double> loads;
  std::string tables;
  size_t states = 1;
  double libraryFj = 0, ngspiceFj = 0, ofBound = 0;
  bool quiet = false;
  std::vector<std::pair<size_t, bool>> used;  // internal_power groups of the cell, rise or fall
};

// |library - ngspice| / max(share x |ngspice|, floor); fails on a figure that is not finite
double powerOfBound(double libraryFj, double ngspiceFj, double share, double floorFj);

// Judges every event. Each output that an event moves adds the group related
// to the pin whose when holds in the state, or the group without when. An
// input's table is judged against the mean of the quiet states its when
// allows. A missing group or table fails, and so does a table that no figure
// used.
std::vector<PowerFigure> judgePower(const liberty::CellModel& cell, const std::vector<EventEnergy>& energies,
                                    double share = 0.05, double floorFj = 0);

// Fails when a rise_power or fall_power table of the cell is used by no figure
void checkPowerCoverage(const liberty::CellModel& cell, const std::vector<PowerFigure>& figures);

// Largest share of the bound; ties keep the first
const PowerFigure& worstPower(const std::vector<PowerFigure>& figures);

std::string powerReport(const std::string& cell, const std::vector<PowerFigure>& figures,
                        const std::vector<EventEnergy>& energies, const std::string& run, double floorFj = 0);

}
