// Stage sources
#pragma once
#include <cstddef>
#include <optional>
#include <vector>

namespace vorcc::stage {

// Which limit a source gives when the time falls exactly on one of its jumps.
// The end of a step takes the limit from before, its start the one from after.
enum class Side { before, after };

// Current into the source's node and its Newton conductance (-dI/dV)
struct Stamp {
  double current = 0;      // A
  double conductance = 0;  // S
};

// A source attached to one node of a stage, between that node and ground.
// Its current may depend on time and on its own node's voltage, and it may
// add a grounded capacitance that changes only when the solver latches it.
class Source {
 public:
  explicit Source(size_t node) : node_(node) {}
  virtual ~Source() = default;

  size_t node() const { return node_; }

  virtual Stamp stamp(double time, double voltage, Side side) const = 0;

  // True when the current is not affine in the node voltage, so that one
  // linear solve per step is not exact and Newton must iterate
  virtual bool nonlinear() const { return false; }

  virtual double capacitance() const { return 0; }

  // Times that every run must land on exactly (s)
  virtual std::vector<double> breakpoints() const { return {}; }

  // The time within a step at which the source changes its state, given its
  // node's voltage at both ends of the step, or nothing if it does not change
  // there. The solver shortens the step until the change lies at its end and
  // then calls latch, which must make the change.
  virtual std::optional<double> switchTime(double start, double startVoltage, double end, double endVoltage) const {
    (void)start, (void)startVoltage, (void)end, (void)endVoltage;
    return std::nullopt;
  }
  virtual void latch(double time) { (void)time; }

  // Back to the state at the start of a run
  virtual void reset() {}

 private:
  size_t node_;
};

// Value against time, linear between points and held beyond both ends. Two
// points may share a time, which makes a jump there.
class PiecewiseLinear {
 public:
  PiecewiseLinear(std::vector<double> times, std::vector<double> values);

  double at(double time, Side side) const;
  const std::vector<double>& times() const { return times_; }
  const std::vector<double>& values() const { return values_; }

 private:
  std::vector<double> times_, values_;
};

class PiecewiseLinearCurrent : public Source {
 public:
  PiecewiseLinearCurrent(size_t node, PiecewiseLinear current);
  PiecewiseLinearCurrent(size_t node, std::vector<double> times, std::vector<double> amps);

  Stamp stamp(double time, double voltage, Side side) const override;
  std::vector<double> breakpoints() const override { return current_.times(); }

 private:
  PiecewiseLinear current_;
};

// Zero before 'time', then 'amps'
class CurrentStep : public PiecewiseLinearCurrent {
 public:
  CurrentStep(size_t node, double time, double amps);
};

// Zero before 'start', then linear up to 'amps' over 'duration', then held
class CurrentRamp : public PiecewiseLinearCurrent {
 public:
  CurrentRamp(size_t node, double start, double duration, double amps);
};

// A voltage source of time behind a resistor, as its Norton equivalent
class NortonSource : public Source {
 public:
  NortonSource(size_t node, double ohms, PiecewiseLinear voltage);

  Stamp stamp(double time, double voltage, Side side) const override;
  std::vector<double> breakpoints() const override { return voltage_.times(); }

 private:
  double conductance_;
  PiecewiseLinear voltage_;
};

}  // namespace vorcc::stage
