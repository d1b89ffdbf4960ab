// Stage transient solver
#include "stage/solver.h"

#include <Eigen/SparseCholesky>
#include <Eigen/SparseCore>
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <optional>
#include <string>

#include "common/error.h"

namespace vorcc::stage {

namespace {

using Vector = Eigen::VectorXd;
using Matrix = Eigen::SparseMatrix<double>;

constexpr double growth = 2;     // most a step may grow by
constexpr double safety = 0.9;   // share of the step that the error estimate allows
constexpr double shrink = 0.1;   // least share a refused step is cut to
constexpr double newtonCut = 0.125;
constexpr double infinity = std::numeric_limits<double>::infinity();

struct Point {
  double time;
  Vector voltage;
};

std::string picoseconds(double seconds) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g ps", seconds * 1e12);
  return text;
}

void checkSettings(const Settings& settings) {
  auto positive = [](double value) { return value > 0 && std::isfinite(value); };
  if (!positive(settings.relativeTolerance) || !positive(settings.absoluteTolerance))
    throw Error("stage: the tolerances must be positive");
  if (!positive(settings.minimumStep) || !positive(settings.maximumStep) || !positive(settings.restartStep) ||
      !positive(settings.switchResolution))
    throw Error("stage: the step sizes and the switch resolution must be positive");
  if (settings.minimumStep > settings.restartStep || settings.restartStep > settings.maximumStep)
    throw Error("stage: the restart step must lie between the minimum and the maximum step");
  if (settings.maximumSteps < 1) throw Error("stage: the maximum step count must be positive");
  if (settings.newtonIterations < 1) throw Error("stage: Newton needs at least one iteration");
  if (settings.stepCuts < 0 || settings.switchRetries < 0)
    throw Error("stage: the counts of step cuts and switch retries must not be negative");
}

void checkRun(const Circuit& circuit, const StageRun& run) {
  if (!std::isfinite(run.initialVoltage)) throw Error("stage: the initial voltage is not a number");
  if (run.watches.empty()) throw Error("stage: a run needs at least one watched node");

  for (size_t w = 0; w < run.watches.size(); ++w) {
    const Watch& watch = run.watches[w];
    std::string name = "stage: watch " + std::to_string(w);
    if (watch.node >= circuit.nodes())
      throw Error(name + " names node " + std::to_string(watch.node) + ", past the net's " +
                  std::to_string(circuit.nodes()) + " nodes");
    if (watch.levels.empty()) throw Error(name + " has no levels");

    // Every level lies ahead of the one before, and of the initial voltage
    double sense = watch.rising ? 1 : -1, before = run.initialVoltage;
    for (double level : watch.levels) {
      if (!std::isfinite(level)) throw Error(name + " has a level that is not a number");
      if (!(sense * (level - before) > 0))
        throw Error(name + " has a level at or behind the initial voltage or the level before it, for a " +
                    (watch.rising ? "rising" : "falling") + " edge");
      before = level;
    }
  }

  for (size_t node : run.kept)
    if (node >= circuit.nodes())
      throw Error("stage: a kept node " + std::to_string(node) + " lies past the net's " +
                  std::to_string(circuit.nodes()) + " nodes");
}

// One node's voltage at one time
struct Sample {
  double time, voltage;
};

// The time within the step from b to c at which the interpolant crosses the
// level, given that b lies behind the level and c does not. The interpolant
// is quadratic through a, b and c when the segment holds a, else linear.
double crossingTime(const std::optional<Sample>& a, Sample b, Sample c, double level, double sense) {
  double slope = (c.voltage - b.voltage) / (c.time - b.time), curve = 0;
  if (a) curve = (slope - (b.voltage - a->voltage) / (b.time - a->time)) / (c.time - a->time);
  auto ahead = [&](double t) {
    return sense * (b.voltage + slope * (t - b.time) + curve * (t - b.time) * (t - c.time) - level) >= 0;
  };

  // Bisect down to adjacent doubles
  double low = b.time, high = c.time;
  while (true) {
    double middle = 0.5 * (low + high);
    if (middle <= low || middle >= high) break;
    (ahead(middle) ? high : low) = middle;
  }
  return high;
}

class Transient {
 public:
  Transient(Circuit& circuit, const StageRun& run, const Settings& settings)
      : circuit_(circuit), run_(run), settings_(settings), size_(circuit.nodes()) {}

  Result simulate();

 private:
  void assemble();
  Vector slope(double time, const Vector& voltage) const;
  bool solve(double start, const Vector& from, const Vector& slopeFrom, double end, bool trapezoidal,
             Vector& voltage);
  bool factor(double alpha, const Vector& conductance);
  double errorRatio(const std::vector<Point>& segment, const Vector& slopeFrom, double end, const Vector& voltage,
                    int& order) const;
  void record(double time, const Vector& voltage);
  void findCrossings(const std::vector<Point>& segment, double end, const Vector& voltage);
  bool finished() const;
  double earliestSwitch(double start, const Vector& from, double end, const Vector& voltage) const;

  Circuit& circuit_;
  const StageRun& run_;
  const Settings& settings_;
  Eigen::Index size_;
  bool nonlinear_ = false;

  Vector capacitance_;
  Matrix conductance_, jacobian_;
  std::vector<Eigen::Index> diagonal_;
  Eigen::SimplicialLDLT<Matrix> ldlt_;
  bool factored_ = false;
  double factoredAlpha_ = 0;
  Vector factoredConductance_;

  std::vector<size_t> nextLevel_;
  Result result_;
};

void Transient::assemble() {
  // Stamp the resistors, with every diagonal entry present
  std::vector<Eigen::Triplet<double>> entries;
  for (Eigen::Index node = 0; node < size_; ++node) entries.emplace_back(node, node, 0.0);
  for (const auto& resistor : circuit_.network().resistors) {
    double g = 1 / resistor.ohms;
    Eigen::Index a = resistor.a, b = resistor.b;
    entries.emplace_back(a, a, g);
    entries.emplace_back(b, b, g);
    entries.emplace_back(a, b, -g);
    entries.emplace_back(b, a, -g);
  }
  conductance_.resize(size_, size_);
  conductance_.setFromTriplets(entries.begin(), entries.end());
  conductance_.makeCompressed();
  jacobian_ = conductance_;

  // Keep where each diagonal entry sits, since only the diagonal changes
  diagonal_.assign(size_, -1);
  const auto* starts = jacobian_.outerIndexPtr();
  const auto* rows = jacobian_.innerIndexPtr();
  for (Eigen::Index column = 0; column < size_; ++column)
    for (auto at = starts[column]; at < starts[column + 1]; ++at)
      if (rows[at] == column) diagonal_[column] = at;
  ldlt_.analyzePattern(jacobian_);
}

// The right-hand side of C dv/dt = f at a point, taking the sources' limits
// from after the time
Vector Transient::slope(double time, const Vector& voltage) const {
  Vector f = -(conductance_ * voltage);
  for (const auto& source : circuit_.sources())
    f(source->node()) += source->stamp(time, voltage(source->node()), Side::after).current;
  return f;
}

bool Transient::factor(double alpha, const Vector& conductance) {
  if (factored_ && alpha == factoredAlpha_ && conductance == factoredConductance_) return true;
  double* values = jacobian_.valuePtr();
  const double* fixed = conductance_.valuePtr();
  for (Eigen::Index node = 0; node < size_; ++node) {
    Eigen::Index at = diagonal_[node];
    values[at] = fixed[at] + alpha * capacitance_(node) + conductance(node);
  }
  ldlt_.factorize(jacobian_);
  factored_ = ldlt_.info() == Eigen::Success;
  factoredAlpha_ = alpha;
  factoredConductance_ = conductance;
  return factored_;
}

// One implicit step from start to end, trapezoidal or backward Euler. Rows
// without capacitance are held to f = 0 at the end in both, because the
// trapezoidal average would let them ring.
bool Transient::solve(double start, const Vector& from, const Vector& slopeFrom, double end, bool trapezoidal,
                      Vector& voltage) {
  double length = end - start, alpha = (trapezoidal ? 2 : 1) / length;
  Vector carried = Vector::Zero(size_);
  if (trapezoidal)
    for (Eigen::Index node = 0; node < size_; ++node)
      if (capacitance_(node) > 0) carried(node) = slopeFrom(node);

  Vector current(size_), conductance(size_);
  for (int iteration = 1; iteration <= settings_.newtonIterations; ++iteration) {
    result_.mostIterations = std::max(result_.mostIterations, iteration);

    // Stamp the sources at the step end
    current.setZero();
    conductance.setZero();
    for (const auto& source : circuit_.sources()) {
      size_t node = source->node();
      Stamp stamp = source->stamp(end, voltage(node), Side::before);
      current(node) += stamp.current;
      conductance(node) += stamp.conductance;
    }

    // Solve the linearised step for the update
    Vector residual = alpha * capacitance_.cwiseProduct(voltage - from) - carried + conductance_ * voltage - current;
    if (!factor(alpha, conductance)) return false;
    Vector update = ldlt_.solve(-residual);
    if (!update.allFinite()) return false;
    voltage += update;

    if (!nonlinear_) return true;
    bool settled = true;
    for (Eigen::Index node = 0; node < size_ && settled; ++node)
      settled = std::abs(update(node)) <=
                settings_.absoluteTolerance + settings_.relativeTolerance * std::abs(voltage(node));
    if (settled) return true;
  }
  return false;
}

// Largest ratio of a node's estimated local error to its tolerance. The first
// step of a segment compares its change with the slope at its start, the
// second uses the second divided difference (backward Euler), and later
// steps the third (trapezoidal).
double Transient::errorRatio(const std::vector<Point>& segment, const Vector& slopeFrom, double end,
                             const Vector& voltage, int& order) const {
  const Point& last = segment.back();
  double length = end - last.time;
  Vector error(size_);

  if (segment.size() == 1) {
    order = 1;
    for (Eigen::Index node = 0; node < size_; ++node)
      error(node) = capacitance_(node) > 0
                        ? std::abs(voltage(node) - last.voltage(node) - length * slopeFrom(node) / capacitance_(node))
                        : 0;
  } else {
    // Divided differences over the segment's last points and the new one
    std::vector<double> times;
    std::vector<Vector> differences;
    for (const Point& point : segment) {
      times.push_back(point.time);
      differences.push_back(point.voltage);
    }
    times.push_back(end);
    differences.push_back(voltage);
    size_t count = times.size();
    for (size_t level = 1; level < count; ++level)
      for (size_t i = count - 1; i >= level; --i)
        differences[i] = (differences[i] - differences[i - 1]) / (times[i] - times[i - level]);

    if (segment.size() == 2) {
      order = 1;
      error = length * length * differences[2].cwiseAbs();
    } else {
      order = 2;
      error = 0.5 * length * length * length * differences[3].cwiseAbs();
    }
  }

  double ratio = 0;
  for (Eigen::Index node = 0; node < size_; ++node) {
    double scale = std::max(std::abs(voltage(node)), std::abs(last.voltage(node)));
    double tolerance = settings_.absoluteTolerance + settings_.relativeTolerance * scale;
    ratio = std::max(ratio, error(node) / tolerance);
  }
  return ratio;
}

void Transient::record(double time, const Vector& voltage) {
  result_.times.push_back(time);
  for (size_t k = 0; k < run_.kept.size(); ++k) result_.waveforms[k].push_back(voltage(run_.kept[k]));
}

void Transient::findCrossings(const std::vector<Point>& segment, double end, const Vector& voltage) {
  const Point& last = segment.back();
  for (size_t w = 0; w < run_.watches.size(); ++w) {
    const Watch& watch = run_.watches[w];
    double sense = watch.rising ? 1 : -1;
    Eigen::Index node = watch.node;

    std::optional<Sample> earlier;
    if (segment.size() >= 2) {
      const Point& point = segment[segment.size() - 2];
      earlier = Sample{point.time, point.voltage(node)};
    }

    while (nextLevel_[w] < watch.levels.size()) {
      double level = watch.levels[nextLevel_[w]];
      if (sense * (voltage(node) - level) < 0) break;
      result_.crossings[w].push_back(
          crossingTime(earlier, {last.time, last.voltage(node)}, {end, voltage(node)}, level, sense));
      ++nextLevel_[w];
    }
  }
}

double Transient::earliestSwitch(double start, const Vector& from, double end, const Vector& voltage) const {
  double earliest = infinity;
  for (const auto& source : circuit_.sources()) {
    size_t node = source->node();
    if (auto time = source->switchTime(start, from(node), end, voltage(node))) earliest = std::min(earliest, *time);
  }
  return earliest;
}

bool Transient::finished() const {
  for (size_t w = 0; w < run_.watches.size(); ++w)
    if (nextLevel_[w] < run_.watches[w].levels.size()) return false;
  return true;
}

Result Transient::simulate() {
  checkSettings(settings_);
  checkRun(circuit_, run_);

  // Sources start from their own initial state
  for (const auto& source : circuit_.sources()) {
    source->reset();
    nonlinear_ = nonlinear_ || source->nonlinear();
  }
  circuit_.checkCapacitance();
  auto farads = circuit_.nodeCapacitance();
  capacitance_ = Eigen::Map<const Vector>(farads.data(), size_);
  assemble();

  // Gather the breakpoints after time 0
  std::vector<double> breakpoints;
  for (const auto& source : circuit_.sources())
    for (double time : source->breakpoints())
      if (time > 0) breakpoints.push_back(time);
  std::sort(breakpoints.begin(), breakpoints.end());
  breakpoints.erase(std::unique(breakpoints.begin(), breakpoints.end()), breakpoints.end());
  size_t nextBreakpoint = 0;

  nextLevel_.assign(run_.watches.size(), 0);
  result_.crossings.assign(run_.watches.size(), {});
  result_.waveforms.assign(run_.kept.size(), {});

  double now = 0;
  Vector voltage = Vector::Constant(size_, run_.initialVoltage);
  std::vector<Point> segment{{now, voltage}};
  record(now, voltage);
  double step = settings_.restartStep;

  while (true) {
    Vector slopeFrom = slope(now, voltage);
    int cuts = 0, retries = 0;
    std::optional<double> target;
    double end = now, ratio = 0;
    int order = 1;
    bool landed = false;
    Vector next;
    double switchAt = infinity;

    // Try steps until one is accepted
    while (true) {
      landed = false;
      if (target) {
        end = *target;
      } else {
        end = now + step;
        if (nextBreakpoint < breakpoints.size()) {
          double remaining = breakpoints[nextBreakpoint] - now;
          if (remaining <= step) {
            end = breakpoints[nextBreakpoint];
            landed = true;
          } else if (remaining < 2 * step) {
            end = now + 0.5 * remaining;
          }
        }
      }
      if (!(end > now)) throw Error("stage: the step fell below the time resolution at " + picoseconds(now));
      double length = end - now;

      // Extrapolate the start of Newton along the segment
      next = voltage;
      if (segment.size() >= 2) {
        const Point& before = segment[segment.size() - 2];
        next += (voltage - before.voltage) * (length / (now - before.time));
      }
      if (!solve(now, voltage, slopeFrom, end, segment.size() >= 3, next)) {
        if (++cuts > settings_.stepCuts)
          throw Error("stage: Newton did not converge after " + std::to_string(settings_.stepCuts) +
                      " step cuts at " + picoseconds(now));
        step = length * newtonCut;
        target.reset();
        continue;
      }

      ratio = errorRatio(segment, slopeFrom, end, next, order);
      if (!(ratio <= 1)) {
        ++result_.rejected;
        if (length <= settings_.minimumStep || step <= settings_.minimumStep)
          throw Error("stage: the error estimate exceeds the tolerance at the minimum step, at " + picoseconds(now));
        double factor = std::max(shrink, safety * std::pow(ratio, -1.0 / (order + 1)));
        step = std::max(length * factor, settings_.minimumStep);
        target.reset();
        continue;
      }

      // Move the step's end up to the earliest switch inside it
      switchAt = earliestSwitch(now, voltage, end, next);
      if (switchAt < infinity && end - switchAt > settings_.switchResolution) {
        if (++retries > settings_.switchRetries)
          throw Error("stage: a switch was not reached after " + std::to_string(settings_.switchRetries) +
                      " retries at " + picoseconds(now));
        target = std::max(switchAt, now) + 0.5 * settings_.switchResolution;
        continue;
      }
      break;
    }

    // Accept the step
    ++result_.steps;
    result_.mostCuts = std::max(result_.mostCuts, cuts);
    result_.mostRetries = std::max(result_.mostRetries, retries);
    double length = end - now;
    findCrossings(segment, end, next);
    now = end;
    voltage = next;
    record(now, voltage);

    double factor = ratio > 0 ? std::min(growth, safety * std::pow(ratio, -1.0 / (order + 1))) : growth;
    step = std::clamp(length * factor, settings_.minimumStep, settings_.maximumStep);

    // Latch every switch in the step, all of which lie within the resolution of its end
    bool restart = landed;
    if (landed) ++nextBreakpoint;
    if (switchAt < infinity) {
      for (const auto& source : circuit_.sources()) {
        size_t node = source->node();
        if (source->switchTime(segment.back().time, segment.back().voltage(node), now, voltage(node)))
          source->latch(now);
      }
      circuit_.checkCapacitance();
      farads = circuit_.nodeCapacitance();
      capacitance_ = Eigen::Map<const Vector>(farads.data(), size_);
      factored_ = false;
      restart = true;
    }

    if (restart) {
      segment.assign(1, Point{now, voltage});
      step = std::min(step, settings_.restartStep);
    } else {
      segment.push_back({now, voltage});
      if (segment.size() > 3) segment.erase(segment.begin());
    }

    if (finished()) return result_;
    if (result_.steps >= settings_.maximumSteps)
      throw Error("stage: net " + circuit_.network().name + " did not finish within " +
                  std::to_string(settings_.maximumSteps) + " steps, at " + picoseconds(now));
  }
}

}  // namespace

Result simulate(Circuit& circuit, const StageRun& run, const Settings& settings) {
  return Transient(circuit, run, settings).simulate();
}

}  // namespace vorcc::stage
