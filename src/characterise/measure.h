// Waveform measurements
#pragma once
#include <boost/json.hpp>

#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/output_waveform.h"

namespace vorcc::characterise {

// First time after 'after' at which the signal passes level in the given
// direction, interpolated linearly. Throws when it never does.
double crossing(const std::vector<double>& time, const std::vector<double>& signal, double level, bool rising,
                double after = -1.0);

// Trapezoidal integral of y over [from, to]
double integrate(const std::vector<double>& time, const std::vector<double>& y, double from, double to);

double valueAt(const std::vector<double>& time, const std::vector<double>& y, double at);

struct Thresholds {
  double delayRise = 0.5, delayFall = 0.5;  // output and input, share of swing
  double inputRise = 0.5, inputFall = 0.5;
  double slewLowerRise = 0.2, slewUpperRise = 0.8;
  double slewLowerFall = 0.2, slewUpperFall = 0.8;
  double slewDerate = 1.0;
};

struct EdgeTiming {
  double delay;       // s
  double transition;  // s
  double outputStart; // first slew threshold crossing, s
};

// The output's delay-threshold crossing time (in 'delay') and its slew
// between its thresholds divided by the derate, both after 'after'
EdgeTiming outputEdge(const std::vector<double>& time, const std::vector<double>& output, bool rising, double vdd,
                      const Thresholds& thresholds, double after);

// Delay from the input's threshold to the output's, and the output's slew
// between its thresholds divided by the derate.
EdgeTiming measureEdge(const std::vector<double>& time, const std::vector<double>& input,
                       const std::vector<double>& output, bool inputRising, bool outputRising, double vdd,
                       const Thresholds& thresholds, double after);

// Whether the last sample lies within share*vdd of the rail the edge heads to
bool settled(const std::vector<double>& signal, bool rising, double vdd, double share);

// Whether a signal ends within share x vdd of either rail
bool atRail(const std::vector<double>& signal, double vdd, double share);

// Supply draw at the end of a run (W) from the VPWR and VPB currents, which
// ngspice gives as flowing into each source
double finalDraw(const std::vector<double>& vpwr, const std::vector<double>& vpb, double vdd);

// Slowest of several states: the index with the largest value; ties keep the first
size_t slowest(const std::vector<double>& values);

struct CurrentVector {
  std::vector<double> time;     // s
  std::vector<double> current;  // A
};

// A time at which the vector's trapezoidal charge from its start must equal charge
struct ChargeKnot {
  double time;    // s
  double charge;  // C
};

// The current from 'from' to 'to' on at most maxPoints times that keep both
// ends, the peak and the knots. Times are added where the piecewise-linear
// shape lies farthest from the samples, until no segment strays from them by
// more than areaShare of the vector's charge, and the values are a
// least-squares fit that keeps the samples' charge and each knot's charge exactly.
CurrentVector resampleVector(const std::vector<double>& time, const std::vector<double>& current, double from,
                             double to, size_t maxPoints, const std::vector<ChargeKnot>& knots = {},
                             double areaShare = 0);

// Start of the output current vector: the last time before the output's first
// slew level at which it passes its level at 'after' in its own direction, or
// 'after' when it never moves the other way. The charge before that is zero.
double vectorStart(const std::vector<double>& time, const std::vector<double>& output, bool rising, double vdd,
                   const Thresholds& thresholds, double after);

// OpenSTA's output levels of an edge: its slew thresholds and delay threshold as shares
liberty::EdgeLevels edgeLevels(bool rising, const Thresholds& thresholds);

// Knots at the times at which the output crosses OpenSTA's levels (lower,
// delay and upper, on the waveform in its rising form), each with the charge
// that puts the integrated vector exactly at its level there
std::vector<ChargeKnot> levelKnots(const std::vector<double>& time, const std::vector<double>& output, bool rising,
                                   double vdd, double load, const Thresholds& thresholds, double after);

// Fails when the vector, integrated into its load as OpenSTA does, misses the
// transient's own delay or slew by more than the share and the floor
void checkVectorShape(const CurrentVector& vector, double load, double vdd, bool rising, const Thresholds& thresholds,
                      double referenceTime, const EdgeTiming& timing, double share, double floor,
                      const std::string& what);

// Checks ascending, finite time points and finite currents, and returns the
// trapezoidal charge
double vectorCharge(const CurrentVector& vector);

// Fails when the charge misses the expected one by more than the share
void checkCharge(double charge, double expected, double share, const std::string& what);

// Writes an event's energy parts into a result: the supply's energy from t0
// to the window's end less the load's energy ("supply_energy", J), the times
// before and after the input's midpoint ("static_before", "static_after", s)
// and the static states on either side ("state_before", "state_after"), whose
// draws internalEnergies() takes out. With heldAtStart the draw at t0 stands
// for the state before ("start_draw", W), for a deck that loads that state
// as the leakage runs do not.
void addEnergyParts(boost::json::object& result, const std::vector<double>& time, const std::vector<double>& drawn,
                    double t0, double middle, double loadEnergy, const std::string& stateBefore,
                    const std::string& stateAfter, bool heldAtStart = false);

// Sets "energy" (J) of every result that holds energy parts, taking out the
// static draw (W) of each state from the cell's leakage runs. A state
// without a draw fails.
void internalEnergies(std::vector<boost::json::object>& results, const std::map<std::string, double>& draws);

// Time after which the signal stays within share*vdd of the rail it heads to
double settleTime(const std::vector<double>& time, const std::vector<double>& signal, bool rising, double vdd,
                  double share);

// Slews of the states whose delay ties with the slowest one, within
// max(share x the slowest delay, floor): the lowest and highest of them.
// Each state is given as (delay, slew).
std::pair<double, double> tiedSlews(const std::vector<std::pair<double, double>>& states, double share, double floor);

// How far a value lies outside [low, high], as a share of max(share x the
// nearer end, floor); zero inside. With low equal to high this is the
// refinement's midpoint rule for a delay, which misses above 1.
double outsideOfBound(double value, double low, double high, double share, double floor);

}
