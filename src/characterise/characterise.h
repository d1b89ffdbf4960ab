// Cell characterisation
#pragma once
#include <boost/json.hpp>

#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "characterise/cell.h"
#include "characterise/measure.h"
#include "characterise/sequential.h"
#include "characterise/table.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "spice/model_setup.h"
#include "spice/runner.h"

namespace vorcc::characterise {

enum class Sense { positive, negative, non };
const char* senseName(Sense sense);

enum class TimingType { combinational, threeStateEnable, threeStateDisable, risingEdge, clear };
const char* timingTypeName(TimingType type);

// One way of switching an output from an input: the side inputs' levels and
// the input edge
struct ArcCase {
  std::map<std::string, bool> side;
  bool inputRising;
  bool outputRising;
  size_t state = 0;  // index into the arc's states
  size_t outputsMoved = 1;  // outputs that the event moves, this one included
};

// One timing sense of an input to an output. A non-unate pin pair is two
// arcs, one positive_unate and one negative_unate, each with its own states.
// A three-state arc has one state, whose cases set the side inputs each for
// its own output edge, because an enable or disable edge of the input gives
// one output edge per side state and no when group.
struct Arc {
  std::string pin;
  std::string output;
  Sense sense;
  std::vector<std::map<std::string, bool>> states;  // sensitising side states
  std::vector<ArcCase> cases;
  TimingType type = TimingType::combinational;
};

// Every arc of the cell; an input that no side state lets switch an output
// gets no arc to it and is named in *unswitched when that is given. A
// three-state output's combinational arcs take only the side states in which
// its driver is on, and each input of its three_state condition gets a
// three_state_enable and a three_state_disable arc.
std::vector<Arc> findArcs(const CellSpec& cell, std::vector<std::string>* unswitched = nullptr);

// Whether any case of the arc raises or lowers its output
bool arcRises(const Arc& arc);
bool arcFalls(const Arc& arc);
std::string whenString(const std::map<std::string, bool>& levels);

// when and sdf_cond of a group of an arc's states: one state's levels, or the
// OR of several
std::string groupWhen(const Arc& arc, const std::vector<size_t>& states);
std::string groupSdfCond(const Arc& arc, const std::vector<size_t>& states);

// The arc's states in which a when expression holds; an empty when holds in
// every state, and one that holds in none fails
std::vector<size_t> statesOfWhen(const Arc& arc, const std::string& when);

// Whether two states' table entries all lie within max(share x the larger, floor)
// of each other; the entries come in the same order for both
bool statesClose(const std::vector<double>& a, const std::vector<double>& b, double share, double floor);

// Groups states whose entries are all close to every other member's, taking
// the states in order and each into the first group that admits it
std::vector<std::vector<size_t>> mergeStates(const std::vector<std::vector<double>>& entries, double share,
                                             double floor);

// Pull resistor and timed move of the three_state_disable deck template; a
// template without the pull resistor or either parameter fails
struct DisableDeck {
  double pullOhm = 0;
  double move = 0;  // share of VDD
};
DisableDeck readDisableDeck(const std::string& templateText);

// Fails when a disabled three-state output does not follow a pull resistor
// to either rail within 10% of VDD; each list holds one voltage per vector
// in which the output's three_state holds, in the vectors' order
void checkFloating(const CellSpec& cell, const OutputPin& output, const std::vector<std::map<std::string, bool>>& vectors,
                   const std::vector<double>& pulledLow, const std::vector<double>& pulledHigh, double vdd);

// Thresholds and slew derate of a library header, as shares of the swing
Thresholds thresholdsOf(const liberty::HeaderInfo& header);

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

// Tables of one set of an arc's states, each entry the slowest of them
struct GroupTables {
  std::vector<size_t> states;
  Table cellRise, cellFall, riseTransition, fallTransition;  // ns
  std::vector<std::vector<int>> riseCase, fallCase;          // slowest case per entry
  std::vector<std::vector<OutputVector>> riseVectors, fallVectors;  // output_current by output edge
  // C_out of the group's vectors by output edge (pF), not a number for an edge it never makes
  double outputCapacitanceRise = std::nan(""), outputCapacitanceFall = std::nan("");
};

struct ArcResult {
  Arc arc;
  GroupTables all;                                           // default group: slowest of every state
  Table risePower, fallPower;                                // pJ
  std::vector<std::pair<Table, Table>> statePower;           // rise and fall of each state alone, pJ
  std::vector<std::pair<Table, Table>> casePower;            // rise and fall of each case of a clear, pJ
  std::vector<GroupTables> stateTables;                      // each state alone, without vectors
  std::vector<GroupTables> groups;                           // when groups of an arc with several states
  ReceiverTables receiver;                                   // of the arc's input pin
  std::vector<double> addedSlews, addedLoads;
  int passes = 0;
  double worstMidpointError = 0;  // share of the bound over every group, last pass
};

struct PinCapacitance {
  double rise = 0, fall = 0;  // pF
};

struct LeakageState {
  std::map<std::string, bool> inputs;
  double power = 0;  // nW
};

// A flip-flop input's runs alone: receiver capacitance and energy at each of
// its slews, the mean over the states in which its edge moves no output
struct InputRuns {
  ReceiverTables receiver;
  std::vector<double> risePower, fallPower;  // pJ
};

struct CellResult {
  CellSpec spec;
  std::vector<ArcResult> arcs;
  std::map<std::string, InputRuns> inputRuns;
  std::vector<ConstraintResult> constraints;  // a table with a failure stays out of the Liberty
  std::map<std::string, PinCapacitance> capacitance;
  std::vector<LeakageState> leakage;
  std::string failure;  // empty when the cell passed every step
  size_t points = 0;
};

struct Settings {
  spice::ModelSetup setup;
  Thresholds thresholds;
  std::function<Grid(const std::string& cell, const std::string& output, const std::string& pin)> grid;
  // Ideal loads of a three-state output's tables, before its own capacitance is added (pF)
  std::function<std::vector<double>(const std::string& cell, const std::string& output)> idealLoads;
  std::filesystem::path decks, cells, netlists, lef, runs, cache;
  int jobs = 1;
  int passes = 3;                 // refinement splits
  bool refine = true;             // false: the kit's grid only, no midpoint runs (extraction study)
  double share = 0.025;           // half the arc bound
  double floorNs = 0.001;         // half the arc bound, 1 ps
  double capacitanceSlewNs = 0.1;
  double settleShare = 0.005;     // output current vectors run until the output is this close to the rail
  double chargeShare = 0.01;      // vector charge against the load's CV
  // Every output but the arc's carries this load (pF), the smallest load index
  // of every output of a cell whose events move several outputs
  double sideOutputLoadPf = 0.0005;
  // A run of a cell with several outputs also waits for the supply draw to
  // fall below this (W), because fa_2's internal nodes still draw 18 uW
  // 0.1 ns after SUM has settled and 3.8 fJ more before they settle
  double settledDrawW = 1e-6;
  double shapeShare = 0.01;       // vector delay and slew, integrated as OpenSTA does, against the transient
  double shapeFloor = 0.5e-12;    // s
  size_t vectorPoints = 20;
  double vectorAreaShare = 0.002;   // a vector gains no more points once its shape strays by less than this share
  double startNs = 0.1;           // input edge start
  double outputAcFrequency = 0.5e9;  // Hz, C_out's small-signal run
  int outputAcSteps = 10;            // C_out's output voltages, the midpoints of equal steps from 0 to VDD
  // Flip-flop timing checks: their grids, the search's resolution and counts,
  // the clock-to-output push-out that makes a check fail, and the output load
  std::function<ConstraintGrid(const std::string& cell, const ConstraintSpec& spec)> constraintGrid;
  // Slews of the receiver tables and input power of a pin that no delay arc times (ns)
  std::function<std::vector<double>(const std::string& cell, const std::string& pin)> pinSlews;
  double constraintResolutionNs = 0.00025;
  int constraintMoves = 2;
  int constraintSteps = 18;
  double constraintDegrade = 0.1;
  double constraintLoadPf = 0.005;
  // A flip-flop's measured edge waits this long past measuredStart, because
  // the preset's supply draw is still tens of uW there and below 30 nW only
  // 2.5 ns after the preset's last input step
  double presetQuietNs = 2.0;
  std::string headerText;         // when set, loads the models instead of decks/header.sp
  std::filesystem::path netlistFile;  // when set, the netlist of every cell instead of netlists/CELL.spice
};

// Slowest case of an arc's states at one point, by output edge, and of each
// input edge for the receiver capacitance (s, J, F as ngspice gives them,
// scaled to ns, pJ and pF)
struct Slowest {
  double riseDelay = 0, riseTransition = 0, risePower = 0;
  double fallDelay = 0, fallTransition = 0, fallPower = 0;
  std::vector<std::pair<double, double>> riseStates, fallStates;  // delay and slew of each state, ns
  int riseCase = 0, fallCase = 0;
  std::vector<double> caseEnergy;  // pJ of each case of the states, not a number for the others
  OutputVector riseVector, fallVector;
  // Not a number for an input edge that the arc's states never make
  double c1InputRise = std::nan(""), c2InputRise = std::nan(""), c1InputFall = std::nan(""), c2InputFall = std::nan("");
};

// Picks the slowest case of the given states at each point from the results
// of every case at every point (point-major, cases in the arc's order); a
// state without a result fails
std::map<std::pair<double, double>, Slowest> collect(const Arc& arc, const std::vector<boost::json::object>& results,
                                                     size_t first, const std::vector<std::pair<double, double>>& at,
                                                     const std::vector<size_t>& states);

// Direct runs of one arc at given points: the slowest case of each output
// edge, in ns, as a table entry is defined
struct DirectPoint {
  double slew = 0, load = 0;
  double riseDelay = 0, riseTransition = 0, fallDelay = 0, fallTransition = 0;
  // Slews of the states whose delay ties with the slowest, by the tie bound
  // given to slowest(); a slew between them is as right as the slowest state's
  double riseTransitionLow = 0, riseTransitionHigh = 0, fallTransitionLow = 0, fallTransitionHigh = 0;
};

// Direct runs of every case of an input-output pair's arcs at the given
// points; slowest() then gives a table entry of any set of states
struct DirectArcs {
  std::vector<Arc> arcs;  // one per sense
  std::vector<std::pair<double, double>> at;
  std::vector<std::vector<boost::json::object>> results;  // per arc, as collect() takes them
  std::vector<DirectPoint> slowest(size_t arc, const std::vector<size_t>& states, double tieShare = 0.025,
                                   double tieFloorNs = 0.001) const;
};
// A three-state output's load index holds its own capacitance, so the
// library's capacitance of that output must be given in own
// The cell of a direct run with its ports from its netlist (returned in
// netlist) and each three-state output's capacitance from the library
CellSpec directCell(const std::string& cellName, const Settings& settings,
                    const std::map<std::string, PinCapacitance>& own, std::filesystem::path& netlist);
DirectArcs simulateArcs(const std::string& cell, const std::string& pin, const std::string& output,
                        const std::vector<std::pair<double, double>>& at, const Settings& settings,
                        const std::map<std::string, PinCapacitance>& own = {});

// A direct search of a flip-flop's timing check at one pair of slews (ns),
// near a guess where one is given (its table's value)
struct DirectCheck {
  std::string pin, type;
  bool rising = true;
  double relatedSlew = 0, pinSlew = 0;
  std::optional<double> guess;
};
std::vector<ConstraintPoint> simulateChecks(const std::string& cell, const std::vector<DirectCheck>& checks,
                                            const Settings& settings);

// Characterises every cell. A cell that fails any step carries its failure
// and no tables; the others are complete.
std::vector<CellResult> characterise(const std::vector<std::string>& cells, const Settings& settings,
                                     spice::RunStatistics* statistics = nullptr);

// Compares each output's function with the levels that ngspice gives at
// every input vector; throws on the first disagreement or an undecided level.
// A three-state output is not judged where its three_state holds.
void checkTruthTable(const CellSpec& cell, const std::vector<std::map<std::string, bool>>& vectors,
                     const std::vector<std::map<std::string, double>>& outputVolts, double vdd);

boost::json::object resultJson(const CellResult& result);

// Small-signal capacitance of one AC run at a single frequency: minus the
// imaginary part of the holding source's current over 2 pi f, in farads. A
// run without the current's real and imaginary columns fails.
double acCapacitance(const spice::Waveform& wave, const std::string& source, double frequency);

// C_out as the mean over the output voltages; a value that is not positive and finite fails
double meanOutputCapacitance(const std::vector<double>& values, const std::string& where);

// The first node of each transistor gate net of a subckt, the pieces of an
// extracted net (A.t2, A.n1) taken as one net; a netlist without the subckt
// or without a transistor fails
std::vector<std::string> gateNodes(const std::string& spiceText, const std::string& cell);

// Fails when a timing group carries output_current of an edge without a positive C_out of it
void requireOutputCapacitance(const liberty::ArcData& data, const std::string& where);

// The cell's tables in the writer's terms; throws for a cell that failed
liberty::CellData libertyCell(const CellResult& result);

}
