// Output current vectors as OpenSTA integrates them
#include "liberty/output_waveform.h"

#include <algorithm>
#include <cmath>
#include <string>

#include "common/error.h"
#include "liberty/table_model.h"

namespace vorcc::liberty {

VoltageWaveform integrateVector(const std::vector<double>& time, const std::vector<double>& current, double load,
                                double vdd, bool rising) {
  if (time.size() != current.size()) throw Error("vector: time and current differ in length");
  if (time.size() < 3) throw Error("vector: fewer than three samples");
  if (!(load > 0) || !std::isfinite(load)) throw Error("vector: load is not positive");
  if (!(vdd > 0) || !std::isfinite(vdd)) throw Error("vector: supply is not positive");
  for (size_t i = 0; i < time.size(); ++i)
    if (!std::isfinite(time[i]) || !std::isfinite(current[i]))
      throw Error("vector: sample " + std::to_string(i) + " is not a number");
  if (!ascending(time)) throw Error("vector: time does not ascend");

  // Integrate trapezoids from zero, inverting a fall
  VoltageWaveform waveform;
  waveform.time = time;
  waveform.volts.assign(time.size(), 0.0);
  double volts = 0;
  for (size_t i = 1; i < time.size(); ++i) {
    double step = 0.5 * (current[i] + current[i - 1]) * (time[i] - time[i - 1]) / load;
    volts += rising ? step : -step;
    waveform.volts[i] = volts;
  }

  // Set the last sample to the rail
  waveform.volts.back() = vdd;
  return waveform;
}

double voltageTime(const VoltageWaveform& waveform, double volts) {
  const auto& values = waveform.volts;
  size_t size = values.size();
  if (size < 2 || waveform.time.size() != size) throw Error("waveform: fewer than two samples");

  // Find the interval by bisection over the samples, which takes them as ascending
  size_t index;
  if (volts <= values[0])
    index = 0;
  else if (volts >= values[size - 1])
    index = size - 2;
  else {
    long lower = -1, upper = static_cast<long>(size);
    while (upper - lower > 1) {
      long middle = (upper + lower) / 2;
      if (volts >= values[middle])
        lower = middle;
      else
        upper = middle;
    }
    index = static_cast<size_t>(lower);
  }

  double step = values[index + 1] - values[index];
  if (step == 0) throw Error("waveform: two samples at one voltage around " + std::to_string(volts) + " V");
  double span = waveform.time[index + 1] - waveform.time[index];
  return waveform.time[index] + span * (volts - values[index]) / step;
}

static void checkLevels(const EdgeLevels& levels, double slewDerate) {
  if (!(levels.lower > 0 && levels.lower < levels.upper && levels.upper < 1) || !(levels.delay > 0 && levels.delay < 1))
    throw Error("ccs: output levels out of order");
  if (!(slewDerate > 0)) throw Error("ccs: slew derate is not positive");
}

CcsEdge vectorEdge(const CurrentVector& vector, double vdd, bool rising, const EdgeLevels& levels,
                   double slewDerate) {
  checkLevels(levels, slewDerate);
  auto waveform = integrateVector(vector.time, vector.current, vector.load, vdd, rising);
  double lower = voltageTime(waveform, levels.lower * vdd);
  double upper = voltageTime(waveform, levels.upper * vdd);
  return {voltageTime(waveform, levels.delay * vdd) - vector.referenceTime, (upper - lower) / slewDerate};
}

// Interval of a grid value and the linear share within it, refused outside the grid
static Position inside(const std::vector<double>& axis, double value, const char* name) {
  Position at = locate(axis, value, name);
  if (!(at.fraction >= 0 && at.fraction <= 1))
    throw Error(std::string("ccs: ") + name + " " + std::to_string(value) + " lies outside the vectors' grid");
  return at;
}

CcsEdge ccsEdge(const CcsTable& table, double slew, double load, double vdd, bool rising, const EdgeLevels& levels,
                double slewDerate) {
  checkLevels(levels, slewDerate);
  auto slews = table.slews(), loads = table.loads();
  auto [i, slewShare] = inside(slews, slew, "slew");
  auto [j, loadShare] = inside(loads, load, "load");

  // Integrate the four neighbours
  const CurrentVector* corner[2][2];
  VoltageWaveform waveform[2][2];
  for (int a = 0; a < 2; ++a)
    for (int b = 0; b < 2; ++b) {
      corner[a][b] = &table.at(slews[i + a], loads[j + b]);
      waveform[a][b] = integrateVector(corner[a][b]->time, corner[a][b]->current, corner[a][b]->load, vdd, rising);
    }

  // Weigh their times at each level
  auto timeAt = [&](double share) {
    double volts = share * vdd;
    return (1 - slewShare) * (1 - loadShare) * voltageTime(waveform[0][0], volts) +
           slewShare * (1 - loadShare) * voltageTime(waveform[1][0], volts) +
           slewShare * loadShare * voltageTime(waveform[1][1], volts) +
           (1 - slewShare) * loadShare * voltageTime(waveform[0][1], volts);
  };

  // Take each slew row's reference time from its last vector in the file, as OpenSTA keeps one per slew
  double reference[2];
  for (int a = 0; a < 2; ++a)
    for (const auto& vector : table.vectors)
      if (std::fabs(vector.slew - corner[a][0]->slew) <= 1e-9 * corner[a][0]->slew)
        reference[a] = vector.referenceTime;
  double referenceTime = reference[0] + slewShare * (reference[1] - reference[0]);
  return {timeAt(levels.delay) - referenceTime, (timeAt(levels.upper) - timeAt(levels.lower)) / slewDerate};
}

}
