// Stage transient solver
#pragma once
#include <cstddef>
#include <vector>

#include "stage/circuit.h"

namespace vorcc::stage {

// Step control. The local truncation error of every node must stay within
// absoluteTolerance + relativeTolerance * |v|, and Newton stops once every
// node's update does. The tolerances are tight because the error of each
// step adds up over an edge, and 1e-4 gave 0.1% in slew on a one-pole step.
// The first two steps after a breakpoint or a switch are backward Euler
// steps, the first of restartStep at most.
struct Settings {
  double relativeTolerance = 1e-6;
  double absoluteTolerance = 1e-6;  // V
  double minimumStep = 1e-17;       // s
  double maximumStep = 1e-11;       // s
  double restartStep = 1e-14;       // s
  double switchResolution = 1e-15;  // s, how close a step must end after a source's switch
  int maximumSteps = 100000;
  int newtonIterations = 20;
  int stepCuts = 8;        // Newton failures in one step
  int switchRetries = 20;  // shortenings of one step toward a switch
};

// A node whose crossings of the levels are timed. The levels are given in the
// order that the edge crosses them, and the first crossing of each counts.
struct Watch {
  size_t node = 0;
  bool rising = true;
  std::vector<double> levels;  // V
};

struct StageRun {
  double initialVoltage = 0;  // V, every node at rest at time 0
  std::vector<Watch> watches;
  std::vector<size_t> kept;  // nodes whose waveforms are kept
};

struct Result {
  std::vector<std::vector<double>> crossings;  // s, one row per watch, one entry per level
  std::vector<double> times;                   // s, time 0 and every accepted step
  std::vector<std::vector<double>> waveforms;  // V, one row per kept node, on times
  int steps = 0;           // accepted
  int rejected = 0;        // refused on the error estimate
  int mostIterations = 0;  // Newton iterations of one solve
  int mostCuts = 0;        // Newton failures before one step was accepted
  int mostRetries = 0;     // shortenings toward a switch before one step was accepted
};

// Run from time 0 until every watch has crossed its last level. Throws on a
// bad setting, watch or node, when Newton fails more than stepCuts times in
// one step, when the error estimate fails at the minimum step, and when the
// run has not finished after maximumSteps accepted steps.
Result simulate(Circuit& circuit, const StageRun& run, const Settings& settings = {});

}  // namespace vorcc::stage
