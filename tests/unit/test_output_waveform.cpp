// Output current vectors integrated the OpenSTA way
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <utility>

#include "common/error.h"
#include "liberty/output_waveform.h"

using namespace vorcc;
using namespace vorcc::liberty;

namespace {

// A vector whose current holds for span ns after start, then stops over 1 ns.
// Its voltage rises linearly to current * span / load over the held part, so
// the time at any level below that is start + level * load / current.
CurrentVector plateau(double slew, double load, double start, double current, double span, double reference) {
  CurrentVector vector;
  vector.slew = slew;
  vector.load = load;
  vector.referenceTime = reference;
  vector.time = {start, start + span, start + span + 1};
  vector.current = {current, current, 0};
  return vector;
}

double levelTime(const CurrentVector& vector, double volts) {
  return vector.time[0] + volts * vector.load / vector.current[0];
}

}

TEST(IntegrateVector, TrapezoidsFromZeroAndTheRailLast) {
  std::cout << "integrate: 0, 0.9, 0.9, 0 mA over 1 ns steps into 1 pF\n";
  auto waveform = integrateVector({0, 1, 2, 3}, {0, 0.9, 0.9, 0}, 1.0, 1.8, true);
  ASSERT_EQ(waveform.volts.size(), 4u);
  EXPECT_DOUBLE_EQ(waveform.volts[0], 0.0);
  EXPECT_DOUBLE_EQ(waveform.volts[1], 0.45);
  EXPECT_DOUBLE_EQ(waveform.volts[2], 1.35);
  EXPECT_DOUBLE_EQ(waveform.volts[3], 1.8);

  // A vector that holds less than C times the rail still ends on the rail
  auto short_of_rail = integrateVector({0, 1, 2, 3}, {0, 0.8, 0.8, 0}, 1.0, 1.8, true);
  EXPECT_DOUBLE_EQ(short_of_rail.volts[2], 1.2);
  EXPECT_DOUBLE_EQ(short_of_rail.volts[3], 1.8);

  // A fall's negative current gives the same rising form
  auto fall = integrateVector({0, 1, 2, 3}, {0, -0.9, -0.9, 0}, 1.0, 1.8, false);
  EXPECT_DOUBLE_EQ(fall.volts[1], 0.45);
  EXPECT_DOUBLE_EQ(fall.volts[2], 1.35);
}

TEST(IntegrateVector, GarbledOrMissingSamplesFail) {
  std::cout << "integrate: short, garbled and non-ascending vectors\n";
  EXPECT_THROW(integrateVector({0, 1}, {0, 1}, 1.0, 1.8, true), Error);
  EXPECT_THROW(integrateVector({0, 1, 2}, {0, 1}, 1.0, 1.8, true), Error);
  EXPECT_THROW(integrateVector({0, 1, 2}, {0, std::nan(""), 0}, 1.0, 1.8, true), Error);
  EXPECT_THROW(integrateVector({0, 2, 1}, {0, 1, 0}, 1.0, 1.8, true), Error);
  EXPECT_THROW(integrateVector({0, 1, 1}, {0, 1, 0}, 1.0, 1.8, true), Error);
  EXPECT_THROW(integrateVector({0, 1, 2}, {0, 1, 0}, 0.0, 1.8, true), Error);
  EXPECT_THROW(integrateVector({0, 1, 2}, {0, 1, 0}, 1.0, 0.0, true), Error);
}

TEST(VoltageTime, LinearBetweenSamplesAfterADip) {
  std::cout << "voltage time: a waveform that first dips below zero\n";
  VoltageWaveform waveform{{0, 1, 2, 3, 4}, {0, -0.05, 0.2, 0.9, 1.8}};
  EXPECT_DOUBLE_EQ(voltageTime(waveform, 0.9), 3.0);
  EXPECT_DOUBLE_EQ(voltageTime(waveform, 0.55), 2.5);
  EXPECT_DOUBLE_EQ(voltageTime(waveform, 1.35), 3.5);

  // Past the ends the first and last intervals extend, the first one falling here
  EXPECT_DOUBLE_EQ(voltageTime(waveform, 2.7), 5.0);
  EXPECT_DOUBLE_EQ(voltageTime(waveform, -0.1), 2.0);
  EXPECT_THROW(voltageTime(VoltageWaveform{{0, 1}, {0.5, 0.5}}, 0.5), Error);
}

TEST(VectorEdge, DelayFromReferenceAndSlewBetweenLevels) {
  std::cout << "vector edge: a linear rise of 1.8 V/ns from 1 ns\n";
  auto vector = plateau(0.1, 1.0, 1.0, 1.8, 1.2, 0.9);
  auto edge = vectorEdge(vector, 1.8, true, {}, 1.0);
  EXPECT_NEAR(edge.delay, 1.5 - 0.9, 1e-12);
  EXPECT_NEAR(edge.slew, 0.6, 1e-12);

  // A derate of 0.5 doubles the slew
  EXPECT_NEAR(vectorEdge(vector, 1.8, true, {}, 0.5).slew, 1.2, 1e-12);
  EXPECT_THROW(vectorEdge(vector, 1.8, true, {0.8, 0.5, 0.2}, 1.0), Error);
}

TEST(CcsEdge, BilinearOffGridAndInTheLastInterval) {
  // Corners all differ: each vector starts, drives and is referenced differently
  std::vector<double> slews = {0.1, 0.3, 0.9}, loads = {0.01, 0.05};
  CcsTable table;
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) {
      double start = 0.2 + 0.3 * i + 0.05 * j;
      double current = 0.2 + 0.05 * i + 0.4 * j + 0.03 * i * j;
      double span = 1.8 * loads[j] / current * 1.25;
      table.vectors.push_back(plateau(slews[i], loads[j], start, current, span, 0.5 + 0.5 * slews[i]));
    }

  auto expected = [&](double slew, double load, size_t i, size_t j, double share) {
    double a = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    double b = (load - loads[j]) / (loads[j + 1] - loads[j]);
    double volts = share * 1.8;
    return (1 - a) * (1 - b) * levelTime(table.at(slews[i], loads[j]), volts) +
           a * (1 - b) * levelTime(table.at(slews[i + 1], loads[j]), volts) +
           a * b * levelTime(table.at(slews[i + 1], loads[j + 1]), volts) +
           (1 - a) * b * levelTime(table.at(slews[i], loads[j + 1]), volts);
  };

  // Off the grid in both axes, in the last slew interval
  std::cout << "ccs edge: slew 0.5 ns, load 0.02 pF, between four vectors\n";
  double slew = 0.5, load = 0.02;
  auto edge = ccsEdge(table, slew, load, 1.8, true, {}, 1.0);
  double reference = 0.5 + 0.5 * slew;
  EXPECT_NEAR(edge.delay, expected(slew, load, 1, 0, 0.5) - reference, 1e-9);
  EXPECT_NEAR(edge.slew, expected(slew, load, 1, 0, 0.8) - expected(slew, load, 1, 0, 0.2), 1e-9);

  // On a grid point the vector's own edge comes back
  auto corner = ccsEdge(table, 0.3, 0.05, 1.8, true, {}, 1.0);
  auto own = vectorEdge(table.at(0.3, 0.05), 1.8, true, {}, 1.0);
  EXPECT_NEAR(corner.delay, own.delay, 1e-9);
  EXPECT_NEAR(corner.slew, own.slew, 1e-9);

  // The far corner of the last interval in both axes
  auto last = ccsEdge(table, 0.9, 0.05, 1.8, true, {}, 1.0);
  EXPECT_NEAR(last.delay, vectorEdge(table.at(0.9, 0.05), 1.8, true, {}, 1.0).delay, 1e-9);
}

TEST(CcsEdge, OutsideTheGridOrGarbledFails) {
  std::cout << "ccs edge: outside the grid, reference times of one slew, broken tables\n";
  CcsTable table;
  for (double slew : {0.1, 0.3})
    for (double load : {0.01, 0.05}) table.vectors.push_back(plateau(slew, load, 0.2, 0.3, 0.5, 0.5 + slew));
  EXPECT_THROW(ccsEdge(table, 0.05, 0.02, 1.8, true, {}, 1.0), Error);
  EXPECT_THROW(ccsEdge(table, 0.2, 0.06, 1.8, true, {}, 1.0), Error);
  EXPECT_NO_THROW(ccsEdge(table, 0.2, 0.02, 1.8, true, {}, 1.0));
  // A slew row whose vectors disagree takes the last one's reference time
  CcsTable shifted = table;
  shifted.vectors.back().referenceTime += 0.01;
  double later = ccsEdge(table, 0.3, 0.02, 1.8, true, {}, 1.0).delay;
  EXPECT_NEAR(ccsEdge(shifted, 0.3, 0.02, 1.8, true, {}, 1.0).delay, later - 0.01, 1e-12);
  shifted.vectors[2].referenceTime += 0.05;
  EXPECT_NEAR(ccsEdge(shifted, 0.3, 0.02, 1.8, true, {}, 1.0).delay, later - 0.01, 1e-12);

  // Broken tables: empty, one slew, a hole, uneven or backward samples
  EXPECT_THROW(ccsEdge(CcsTable{}, 0.2, 0.02, 1.8, true, {}, 1.0), Error);
  CcsTable oneSlew = table;
  oneSlew.vectors.resize(2);
  EXPECT_THROW(ccsEdge(oneSlew, 0.1, 0.02, 1.8, true, {}, 1.0), Error);
  CcsTable holed = table;
  holed.vectors[1].load = 0.03;
  EXPECT_THROW(ccsEdge(holed, 0.2, 0.02, 1.8, true, {}, 1.0), Error);
  CcsTable uneven = table;
  uneven.vectors[2].current.pop_back();
  EXPECT_THROW(ccsEdge(uneven, 0.2, 0.02, 1.8, true, {}, 1.0), Error);
  CcsTable backwards = table;
  std::swap(backwards.vectors[0].time[0], backwards.vectors[0].time[1]);
  EXPECT_THROW(ccsEdge(backwards, 0.2, 0.02, 1.8, true, {}, 1.0), Error);
}
