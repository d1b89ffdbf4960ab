// Cell characterisation
#pragma once
#include <boost/json.hpp>

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "characterise/cell.h"
#include "characterise/measure.h"
#include "characterise/table.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "spice/model_setup.h"
#include "spice/runner.h"

namespace vorcc::characterise {

enum class Sense { positive, negative, non };
const char* senseName(Sense sense);

// One way of switching an output from an input: the side inputs' levels and
// the input edge
struct ArcCase {
  std::map<std::string, bool> side;
  bool inputRising;
  bool outputRising;
};

struct Arc {
  std::string pin;
  std::string output;
  Sense sense;
  std::vector<std::map<std::string, bool>> states;  // sensitising side states
  std::vector<ArcCase> cases;
};

std::vector<Arc> findArcs(const CellSpec& cell);
std::string whenString(const std::map<std::string, bool>& levels);

struct Grid {
  std::vector<double> slews;  // ns
  std::vector<double> loads;  // pF
};

// One output_current vector as Liberty holds it (ns, pF, mA into the load)
using OutputVector = liberty::CurrentVector;

struct ReceiverTables {
  std::vector<double> slews;  // ns
  std::vector<double> c1Rise, c2Rise, c1Fall, c2Fall;  // pF, by input edge
};

struct ArcResult {
  Arc arc;
  Table cellRise, cellFall, riseTransition, fallTransition;  // ns
  Table risePower, fallPower;                                // pJ
  std::vector<std::vector<int>> riseCase, fallCase;          // slowest case per entry
  std::vector<std::vector<OutputVector>> riseVectors, fallVectors;  // output_current by output edge
  ReceiverTables receiver;                                   // of the arc's input pin
  std::vector<double> addedSlews, addedLoads;
  int passes = 0;
  double worstMidpointError = 0;  // share of the bound, last pass
};

struct PinCapacitance {
  double rise = 0, fall = 0;  // pF
};

struct LeakageState {
  std::map<std::string, bool> inputs;
  double power = 0;  // nW
};

struct CellResult {
  CellSpec spec;
  std::vector<ArcResult> arcs;
  std::map<std::string, PinCapacitance> capacitance;
  std::vector<LeakageState> leakage;
  std::string failure;  // empty when the cell passed every step
  size_t points = 0;
};

struct Settings {
  spice::ModelSetup setup;
  Thresholds thresholds;
  std::function<Grid(const std::string& cell, const std::string& output, const std::string& pin)> grid;
  std::filesystem::path decks, cells, netlists, lef, runs, cache;
  int jobs = 1;
  int passes = 3;                 // refinement splits
  bool refine = true;             // false: the kit's grid only, no midpoint runs (extraction study)
  double share = 0.025;           // half the arc bound
  double floorNs = 0.001;         // half the arc bound, 1 ps
  double capacitanceSlewNs = 0.1;
  double settleShare = 0.005;     // output current vectors run until the output is this close to the rail
  double chargeShare = 0.01;      // vector charge against the load's CV
  double shapeShare = 0.01;       // vector delay and slew, integrated as OpenSTA does, against the transient
  double shapeFloor = 0.5e-12;    // s
  size_t vectorPoints = 20;
  double vectorAreaShare = 0.002;   // a vector gains no more points once its shape strays by less than this share
  double startNs = 0.1;           // input edge start
  std::string headerText;         // when set, loads the models instead of decks/header.sp
  std::filesystem::path netlistFile;  // when set, the netlist of every cell instead of netlists/CELL.spice
};

// Direct runs of one arc at given points: the slowest case of each output
// edge, in ns, as a table entry is defined
struct DirectPoint {
  double slew = 0, load = 0;
  double riseDelay = 0, riseTransition = 0, fallDelay = 0, fallTransition = 0;
};
std::vector<DirectPoint> simulateArc(const std::string& cell, const std::string& pin, const std::string& output,
                                     const std::vector<std::pair<double, double>>& at, const Settings& settings);

// Characterises every cell. A cell that fails any step carries its failure
// and no tables; the others are complete.
std::vector<CellResult> characterise(const std::vector<std::string>& cells, const Settings& settings,
                                     spice::RunStatistics* statistics = nullptr);

// Compares each output's function with the levels that ngspice gives at
// every input vector; throws on the first disagreement or an undecided level.
void checkTruthTable(const CellSpec& cell, const std::vector<std::map<std::string, bool>>& vectors,
                     const std::vector<std::map<std::string, double>>& outputVolts, double vdd);

boost::json::object resultJson(const CellResult& result);

// The cell's tables in the writer's terms; throws for a cell that failed
liberty::CellData libertyCell(const CellResult& result);

}
