// Internals of a characterisation run
#pragma once
#include <algorithm>
#include <cmath>
#include <iostream>
#include <set>
#include <sstream>
#include <tuple>
#include <unordered_map>

#include "characterise/characterise.h"
#include "common/error.h"
#include "spice/hash.h"
#include "spice/template.h"

namespace vorcc::characterise {

using spice::Batch;
using spice::Point;
using spice::Waveform;

struct CellRun {
  CellSpec spec;
  std::filesystem::path netlist;
  std::string circuit;
  std::string circuitLeakage;
  std::string circuitEnable, circuitDisable, circuitDriven;  // three-state cells only
  std::vector<Arc> arcs;
  std::vector<Grid> grids;
  std::vector<ArcResult> results;
  std::vector<bool> done;
  std::string failure;
  size_t points = 0;
  std::vector<std::map<std::string, bool>> vectors;  // static input states
  Batch statics, floating;
  std::vector<Batch> capacitance;
  Batch function, pins;  // flip-flops: the stored-value check and the runs of each input alone
  std::vector<ConstraintResult> constraints;
  Batch outputStates;                              // flip-flops: gate levels of each stored final state
  std::vector<Batch> outputAc;                     // C_out runs, one batch per output or flip-flop final state
  std::map<std::string, double> outputCapacitance;  // C_out of each final state, pF, by outputCapacitanceKey
  std::map<std::string, double> draws;              // static draw of each leakage run's state, W
};

// Circuits of a cell: the plain one; the three-state output preset to a rail
// for enable arcs or pulled for disable arcs; that output driven like an
// input, for its capacitance with the driver off; or one output held by a
// source with an AC part and the inputs at DC levels, for C_out
enum class Deck { plain, enable, disable, outputDriven, outputAc };

// Smallest load on an output that no arc is measuring, in farads
constexpr double idleLoad = 1e-18;

using PointValues = std::map<std::pair<double, double>, Slowest>;

using Owners = std::vector<std::pair<const Arc*, const ArcCase*>>;

// Circuits and points
std::string vin(const std::string& pin);
const OutputPin& threeStateOutput(const CellSpec& cell);
std::string renderCircuit(const CellSpec& cell, const std::filesystem::path& decks, double vdd,
                          const std::string& options, Deck deck = Deck::plain, const std::string& measured = "");
Point basePoint(const CellSpec& cell);
// Holds each named input at its level for the whole run
void holdLevels(Point& point, const std::map<std::string, bool>& levels, double vdd);
std::string pointName(double slewNs, double loadPf);
const OutputPin& outputOf(const CellSpec& cell, const std::string& name);
double ownCapacitance(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase);
bool storedFor(const CellSpec& cell, bool level);

// Arc points, their batches and measurement
Point arcPoint(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase, double slewNs, double loadPf,
               const Settings& settings);
void addArcPoints(Batch& batch, Owners& owners, const CellSpec& cell, const Arc& arc,
                  const std::vector<std::pair<double, double>>& at, const Settings& settings);
spice::Measure ownersMeasure(Owners owners, const std::vector<Point>& points, const Settings& settings,
                             const CellSpec& cell);
std::string batchSuffix(TimingType type);
const std::string& circuitOf(const std::string& plain, const std::string& enable, const std::string& disable,
                             TimingType type);
spice::Measure arcMeasure(const Arc& arc, const ArcCase& arcCase, const Settings& settings, double disableMove,
                          double ownPf, const std::pair<std::string, std::string>& states,
                          const std::map<std::string, bool>& otherFinal);
// The static states before and after an arc case's edge, named as the leakage
// runs name them (a flip-flop's with its output level)
std::pair<std::string, std::string> staticStates(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase);
std::string measureKeyOf(TimingType type, bool threeStateOutput, bool severalOutputs, double settledDrawW);

// Static, capacitance and flip-flop batches
Batch staticBatch(CellRun& run, double vdd);
Batch floatingBatch(const CellRun& run, double vdd);
Batch capacitanceBatch(const CellRun& run, const Settings& settings, TimingType type);
Batch drivenOutputBatch(const CellRun& run, const Settings& settings);
Batch flopFunctionBatch(const CellRun& run, const Settings& settings);
Batch flopLeakageBatch(CellRun& run, const Settings& settings);
Batch flopPinBatch(const CellRun& run, const Settings& settings);

// A flip-flop point of a preset sequence alone, its output lightly loaded
Point flopPoint(const CellSpec& cell, const Sequence& sequence, double stop, const Settings& settings);
// Fails a point whose output ends away from the rail of its q_final
void checkStoredLevel(const Point& point, double level, double vdd);

// States and groups
void checkStates(const Arc& arc, const std::vector<size_t>& states);
std::pair<double, double> tiedSlewsOf(const std::vector<std::pair<double, double>>& states, double entry,
                                      double share, double floor);
std::vector<PointValues> fillArcGroups(ArcResult& result, const Grid& grid,
                                       const std::vector<boost::json::object>& results, size_t first,
                                       const std::vector<std::pair<double, double>>& at, int pass,
                                       const Settings& settings, PointValues& all);

// C_out of every timing group that carries output_current
std::string outputCapacitanceKey(const std::string& output, const std::map<std::string, bool>& levels, bool rising);
std::map<std::string, bool> finalLevels(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase);
Batch outputStateBatch(const CellRun& run, const Settings& settings);
std::vector<Batch> outputCapacitanceBatches(const CellRun& run, const Settings& settings, const Batch* states);
void readOutputCapacitance(CellRun& run, const Settings& settings);
void addOutputCapacitance(ArcResult& result, const CellSpec& cell, const std::map<std::string, double>& perState);

// Passes over every cell
void failCells(std::vector<CellRun>& runs, const std::string& message);
bool arcPass(spice::Runner& runner, std::vector<CellRun>& runs, int pass, const Settings& settings);

}
