// Stage sources
#include "stage/source.h"

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>

#include "common/error.h"

namespace vorcc::stage {

PiecewiseLinear::PiecewiseLinear(std::vector<double> times, std::vector<double> values)
    : times_(std::move(times)), values_(std::move(values)) {
  if (times_.empty() || times_.size() != values_.size())
    throw Error("stage: a piecewise-linear table needs as many values as times, and at least one");
  for (size_t i = 0; i < times_.size(); ++i) {
    if (!std::isfinite(times_[i]) || !std::isfinite(values_[i]))
      throw Error("stage: a piecewise-linear table holds a value that is not a number, at point " +
                  std::to_string(i));
    if (i > 0 && times_[i] < times_[i - 1])
      throw Error("stage: piecewise-linear times go back at point " + std::to_string(i));
    if (i > 1 && times_[i] == times_[i - 2])
      throw Error("stage: three piecewise-linear points share one time, at point " + std::to_string(i));
  }
}

double PiecewiseLinear::at(double time, Side side) const {
  // Find the first point past the time, or at it when the limit from before is asked
  auto next = side == Side::after ? std::upper_bound(times_.begin(), times_.end(), time)
                                  : std::lower_bound(times_.begin(), times_.end(), time);
  if (next == times_.begin()) return values_.front();
  if (next == times_.end()) return values_.back();

  size_t b = next - times_.begin(), a = b - 1;
  double share = (time - times_[a]) / (times_[b] - times_[a]);
  return values_[a] + share * (values_[b] - values_[a]);
}

PiecewiseLinearCurrent::PiecewiseLinearCurrent(size_t node, PiecewiseLinear current)
    : Source(node), current_(std::move(current)) {}

PiecewiseLinearCurrent::PiecewiseLinearCurrent(size_t node, std::vector<double> times, std::vector<double> amps)
    : PiecewiseLinearCurrent(node, PiecewiseLinear(std::move(times), std::move(amps))) {}

Stamp PiecewiseLinearCurrent::stamp(double time, double, Side side) const {
  return {current_.at(time, side), 0};
}

CurrentStep::CurrentStep(size_t node, double time, double amps)
    : PiecewiseLinearCurrent(node, {time, time}, {0, amps}) {}

namespace {

PiecewiseLinear ramp(double start, double duration, double amps) {
  if (!(duration > 0)) throw Error("stage: a current ramp needs a positive duration");
  return PiecewiseLinear({start, start + duration}, {0, amps});
}

}

CurrentRamp::CurrentRamp(size_t node, double start, double duration, double amps)
    : PiecewiseLinearCurrent(node, ramp(start, duration, amps)) {}

NortonSource::NortonSource(size_t node, double ohms, PiecewiseLinear voltage)
    : Source(node), conductance_(1 / ohms), voltage_(std::move(voltage)) {
  if (!(ohms > 0) || !std::isfinite(ohms)) throw Error("stage: a source resistor needs a positive resistance");
}

Stamp NortonSource::stamp(double time, double voltage, Side side) const {
  return {conductance_ * (voltage_.at(time, side) - voltage), conductance_};
}

}  // namespace vorcc::stage
