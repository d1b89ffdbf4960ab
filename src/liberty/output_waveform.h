// Output current vectors as OpenSTA integrates them
#pragma once
#include <vector>

#include "liberty/reader.h"

namespace vorcc::liberty {

// Output levels as shares of the supply, on the waveform in its rising form
struct EdgeLevels {
  double lower = 0.2;
  double delay = 0.5;
  double upper = 0.8;
};

// Voltage of one vector in its rising form (a fall is inverted), from zero
struct VoltageWaveform {
  std::vector<double> time;
  std::vector<double> volts;
};

// Integrates the current into the load by trapezoids from zero and sets the
// last sample to the supply, as OpenSTA 3.1.0 does. Units need only agree
// (mA, ns, pF and V, or A, s, F and V). Throws on a short, garbled or
// non-ascending vector and on a load that is not positive.
VoltageWaveform integrateVector(const std::vector<double>& time, const std::vector<double>& current, double load,
                                double vdd, bool rising);

// Time at which the waveform reaches volts, linear in voltage between the two
// samples that a bisection over the samples finds, extrapolated past the ends
double voltageTime(const VoltageWaveform& waveform, double volts);

struct CcsEdge {
  double delay;  // from the reference time
  double slew;   // lower to upper level, divided by the derate
};

// Delay and slew of one vector into its own load
CcsEdge vectorEdge(const CurrentVector& vector, double vdd, bool rising, const EdgeLevels& levels,
                   double slewDerate);

// Delay and slew at a slew and load inside the table's grid: at each level the
// times of the four neighbouring vectors are weighted bilinearly, linear in
// slew and load, and the reference time is linear in slew. Like OpenSTA, a
// slew row takes the reference time of its last vector in the file. Throws
// outside the grid, where OpenSTA does not use the vectors.
CcsEdge ccsEdge(const CcsTable& table, double slew, double load, double vdd, bool rising, const EdgeLevels& levels,
                double slewDerate);

}
