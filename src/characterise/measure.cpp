// Waveform measurements
#include "characterise/measure.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

#include "common/error.h"
#include "liberty/output_waveform.h"

namespace vorcc::characterise {

static void checkSizes(const std::vector<double>& time, const std::vector<double>& y) {
  if (time.size() != y.size()) throw Error("measure: time and signal differ in length");
  if (time.size() < 2) throw Error("measure: fewer than two samples");
}

double crossing(const std::vector<double>& time, const std::vector<double>& signal, double level, bool rising,
                double after) {
  checkSizes(time, signal);
  for (size_t i = 1; i < time.size(); ++i) {
    if (time[i] < after) continue;
    double a = signal[i - 1] - level, b = signal[i] - level;
    bool passes = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
    if (!passes) continue;
    double t = time[i - 1] + (time[i] - time[i - 1]) * (a / (a - b));
    if (t < after) continue;
    return t;
  }
  throw Error(std::string("measure: no ") + (rising ? "rising" : "falling") + " crossing of " + std::to_string(level) +
              " V");
}

double valueAt(const std::vector<double>& time, const std::vector<double>& y, double at) {
  checkSizes(time, y);
  if (at <= time.front()) return y.front();
  if (at >= time.back()) return y.back();
  for (size_t i = 1; i < time.size(); ++i)
    if (time[i] >= at) {
      double span = time[i] - time[i - 1];
      return span > 0 ? y[i - 1] + (y[i] - y[i - 1]) * (at - time[i - 1]) / span : y[i];
    }
  return y.back();
}

double integrate(const std::vector<double>& time, const std::vector<double>& y, double from, double to) {
  checkSizes(time, y);
  if (to < from) throw Error("measure: integral bounds reversed");
  if (from < time.front() || to > time.back() * (1 + 1e-12)) throw Error("measure: integral outside the waveform");
  double sum = 0;
  for (size_t i = 1; i < time.size(); ++i) {
    double a = std::max(time[i - 1], from), b = std::min(time[i], to);
    if (b <= a) continue;
    double span = time[i] - time[i - 1];
    double ya = y[i - 1] + (y[i] - y[i - 1]) * (a - time[i - 1]) / span;
    double yb = y[i - 1] + (y[i] - y[i - 1]) * (b - time[i - 1]) / span;
    sum += 0.5 * (ya + yb) * (b - a);
  }
  return sum;
}

EdgeTiming outputEdge(const std::vector<double>& time, const std::vector<double>& output, bool rising, double vdd,
                      const Thresholds& thresholds, double after) {
  if (thresholds.slewDerate <= 0) throw Error("measure: slew derate must be positive");
  double level = (rising ? thresholds.delayRise : thresholds.delayFall) * vdd;
  double lower = (rising ? thresholds.slewLowerRise : thresholds.slewLowerFall) * vdd;
  double upper = (rising ? thresholds.slewUpperRise : thresholds.slewUpperFall) * vdd;
  double delay = crossing(time, output, level, rising, after);
  double first = crossing(time, output, rising ? lower : upper, rising, after);
  double second = crossing(time, output, rising ? upper : lower, rising, first);
  return {delay, (second - first) / thresholds.slewDerate, first};
}

EdgeTiming measureEdge(const std::vector<double>& time, const std::vector<double>& input,
                       const std::vector<double>& output, bool inputRising, bool outputRising, double vdd,
                       const Thresholds& thresholds, double after) {
  double inputLevel = (inputRising ? thresholds.inputRise : thresholds.inputFall) * vdd;
  double tIn = crossing(time, input, inputLevel, inputRising, after);
  EdgeTiming timing = outputEdge(time, output, outputRising, vdd, thresholds, after);
  timing.delay -= tIn;
  return timing;
}

bool settled(const std::vector<double>& signal, bool rising, double vdd, double share) {
  if (signal.empty()) throw Error("measure: empty signal");
  double last = signal.back();
  return rising ? last >= vdd * (1 - share) : last <= vdd * share;
}

bool atRail(const std::vector<double>& signal, double vdd, double share) {
  if (signal.empty()) throw Error("measure: empty signal");
  double last = signal.back();
  if (!std::isfinite(last)) throw Error("measure: signal ends in a value that is not a number");
  return std::min(std::fabs(last), std::fabs(vdd - last)) <= share * vdd;
}

double finalDraw(const std::vector<double>& vpwr, const std::vector<double>& vpb, double vdd) {
  if (vpwr.empty() || vpwr.size() != vpb.size()) throw Error("measure: supply currents are empty or differ in length");
  double draw = -(vpwr.back() + vpb.back()) * vdd;
  if (!std::isfinite(draw)) throw Error("measure: the supply draw ends in a value that is not a number");
  return draw;
}

size_t slowest(const std::vector<double>& values) {
  if (values.empty()) throw Error("measure: no states to pick the slowest from");
  size_t best = 0;
  for (size_t i = 0; i < values.size(); ++i) {
    if (!std::isfinite(values[i])) throw Error("measure: a state has no finite value");
    if (values[i] > values[best]) best = i;
  }
  return best;
}

std::pair<double, double> tiedSlews(const std::vector<std::pair<double, double>>& states, double share, double floor) {
  if (states.empty()) throw Error("measure: no states to take the tied slews from");
  double slowestDelay = states.front().first;
  for (const auto& [delay, slew] : states) {
    if (!std::isfinite(delay) || !std::isfinite(slew)) throw Error("measure: a state has no finite delay or slew");
    slowestDelay = std::max(slowestDelay, delay);
  }
  double margin = std::max(share * std::fabs(slowestDelay), floor);
  double low = INFINITY, high = -INFINITY;
  for (const auto& [delay, slew] : states)
    if (slowestDelay - delay <= margin) {
      low = std::min(low, slew);
      high = std::max(high, slew);
    }
  return {low, high};
}

double outsideOfBound(double value, double low, double high, double share, double floor) {
  if (!std::isfinite(value) || !std::isfinite(low) || !std::isfinite(high) || low > high)
    throw Error("measure: bad value or range in bound check");
  if (value < low) return (low - value) / std::max(share * std::fabs(low), floor);
  if (value > high) return (value - high) / std::max(share * std::fabs(high), floor);
  return 0;
}

CurrentVector resampleVector(const std::vector<double>& time, const std::vector<double>& current, double from,
                             double to, size_t maxPoints, const std::vector<ChargeKnot>& knots,
                             double areaShare) {
  checkSizes(time, current);
  if (!(to > from)) throw Error("measure: vector window is empty");
  if (maxPoints < 3 + knots.size()) throw Error("measure: too few points for the vector's knots");
  std::vector<double> t, y;
  t.push_back(from);
  y.push_back(valueAt(time, current, from));
  for (size_t i = 0; i < time.size(); ++i)
    if (time[i] > from && time[i] < to) {
      t.push_back(time[i]);
      y.push_back(current[i]);
    }
  t.push_back(to);
  y.push_back(valueAt(time, current, to));

  // Insert each charge knot as a sample of its own
  for (const auto& knot : knots) {
    if (!std::isfinite(knot.time) || !std::isfinite(knot.charge)) throw Error("measure: charge knot is not a number");
    if (!(knot.time > from && knot.time < to)) throw Error("measure: charge knot lies outside the vector's window");
    auto at = std::lower_bound(t.begin(), t.end(), knot.time);
    if (*at != knot.time) {
      size_t index = at - t.begin();
      double value = y[index - 1] + (y[index] - y[index - 1]) * (knot.time - t[index - 1]) / (t[index] - t[index - 1]);
      t.insert(t.begin() + index, knot.time);
      y.insert(y.begin() + index, value);
    }
  }

  // Keep the ends, the peak and the knots
  std::vector<bool> kept(t.size(), false);
  kept.front() = kept.back() = true;
  size_t peak = 0;
  for (size_t i = 0; i < y.size(); ++i)
    if (std::fabs(y[i]) > std::fabs(y[peak])) peak = i;
  kept[peak] = true;
  for (const auto& knot : knots) kept[std::lower_bound(t.begin(), t.end(), knot.time) - t.begin()] = true;

  // Split the segment that lies farthest from its chord in area, at the
  // sample farthest from the chord. The area is taken without sign, so that
  // a segment whose overshoot and undershoot cancel is still split. Splitting
  // stops once no segment strays by more than the area share of the vector's
  // whole charge without sign.
  double wholeArea = 0;
  for (size_t i = 1; i < t.size(); ++i) wholeArea += 0.5 * (std::fabs(y[i]) + std::fabs(y[i - 1])) * (t[i] - t[i - 1]);
  size_t count = std::count(kept.begin(), kept.end(), true);
  while (count < maxPoints) {
    double worstArea = 0;
    size_t pick = 0;
    size_t left = 0;
    for (size_t i = 1; i < t.size(); ++i) {
      if (!kept[i]) continue;
      double area = 0, farthest = -1;
      size_t at = left;
      double previous = 0;
      for (size_t k = left + 1; k <= i; ++k) {
        double line = y[left] + (y[i] - y[left]) * (t[k] - t[left]) / (t[i] - t[left]);
        double deviation = std::fabs(y[k] - line);
        area += 0.5 * (deviation + previous) * (t[k] - t[k - 1]);
        previous = deviation;
        if (k < i && deviation > farthest) {
          farthest = deviation;
          at = k;
        }
      }
      if (at != left && area > worstArea) {
        worstArea = area;
        pick = at;
      }
      left = i;
    }
    if (worstArea <= areaShare * wholeArea) break;
    kept[pick] = true;
    ++count;
  }
  std::vector<double> points;
  for (size_t i = 0; i < t.size(); ++i)
    if (kept[i]) points.push_back(t[i]);
  size_t m = points.size();

  // Build the least-squares fit of the values at the kept times
  // The normal equations use the hat functions of the kept times over the whole window.
  Eigen::MatrixXd mass = Eigen::MatrixXd::Zero(m, m);
  Eigen::VectorXd load = Eigen::VectorXd::Zero(m);
  for (size_t k = 0; k + 1 < m; ++k) {
    double h = points[k + 1] - points[k];
    mass(k, k) += h / 3;
    mass(k + 1, k + 1) += h / 3;
    mass(k, k + 1) += h / 6;
    mass(k + 1, k) += h / 6;
  }
  size_t segment = 0;
  double sampleCharge = 0;
  for (size_t i = 1; i < t.size(); ++i) {
    while (segment + 2 < m && t[i - 1] >= points[segment + 1]) ++segment;
    double a = t[i - 1], b = t[i], h = points[segment + 1] - points[segment];
    double ya = y[i - 1], yb = y[i];
    double upA = (a - points[segment]) / h, upB = (b - points[segment]) / h;
    double product = (b - a) / 6;
    load(segment + 1) += product * (2 * ya * upA + ya * upB + yb * upA + 2 * yb * upB);
    load(segment) += product * (2 * ya * (1 - upA) + ya * (1 - upB) + yb * (1 - upA) + 2 * yb * (1 - upB));
    sampleCharge += 0.5 * (ya + yb) * (b - a);
  }

  // Hold the samples' whole charge and each knot's charge exactly
  // The trapezoids up to a knot must give its charge, so that a consumer that
  // integrates the vector reaches the knot's voltage at the knot's time.
  size_t rows = 1 + knots.size();
  Eigen::MatrixXd constraint = Eigen::MatrixXd::Zero(rows, m);
  Eigen::VectorXd target(rows);
  auto trapezoidsUpTo = [&](size_t row, size_t last) {
    for (size_t k = 0; k < last; ++k) {
      double h = points[k + 1] - points[k];
      constraint(row, k) += h / 2;
      constraint(row, k + 1) += h / 2;
    }
  };
  trapezoidsUpTo(0, m - 1);
  target(0) = sampleCharge;
  for (size_t c = 0; c < knots.size(); ++c) {
    size_t index = std::lower_bound(points.begin(), points.end(), knots[c].time) - points.begin();
    trapezoidsUpTo(c + 1, index);
    target(c + 1) = knots[c].charge;
  }
  Eigen::MatrixXd system = Eigen::MatrixXd::Zero(m + rows, m + rows);
  system.topLeftCorner(m, m) = mass;
  system.topRightCorner(m, rows) = constraint.transpose();
  system.bottomLeftCorner(rows, m) = constraint;
  Eigen::VectorXd right(m + rows);
  right << load, target;
  Eigen::VectorXd solution = system.fullPivLu().solve(right);
  Eigen::VectorXd held = constraint * solution.head(m);
  for (size_t row = 0; row < rows; ++row)
    if (!(std::fabs(held(row) - target(row)) <= 1e-9 * std::fabs(target(row)) + 1e-24))
      throw Error("measure: vector fit misses a charge it must hold");

  CurrentVector out;
  for (size_t k = 0; k < m; ++k) {
    if (!std::isfinite(solution(k))) throw Error("measure: vector fit failed");
    out.time.push_back(points[k]);
    out.current.push_back(solution(k));
  }
  return out;
}

liberty::EdgeLevels edgeLevels(bool rising, const Thresholds& thresholds) {
  if (rising) return {thresholds.slewLowerRise, thresholds.delayRise, thresholds.slewUpperRise};
  return {thresholds.slewLowerFall, thresholds.delayFall, thresholds.slewUpperFall};
}

double vectorStart(const std::vector<double>& time, const std::vector<double>& output, bool rising, double vdd,
                   const Thresholds& thresholds, double after) {
  checkSizes(time, output);
  double start = valueAt(time, output, after);
  EdgeTiming edge = outputEdge(time, output, rising, vdd, thresholds, after);

  // Take the last pass of the starting level before the first slew level
  double found = after;
  for (size_t i = 1; i < time.size() && time[i - 1] < edge.outputStart; ++i) {
    if (time[i] <= after) continue;
    double a = output[i - 1] - start, b = output[i] - start;
    bool passes = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
    if (!passes) continue;
    double t = time[i - 1] + (time[i] - time[i - 1]) * (a / (a - b));
    if (t > after && t < edge.outputStart) found = t;
  }
  return found;
}

std::vector<ChargeKnot> levelKnots(const std::vector<double>& time, const std::vector<double>& output, bool rising,
                                   double vdd, double load, const Thresholds& thresholds, double after) {
  auto levels = edgeLevels(rising, thresholds);
  std::vector<ChargeKnot> knots;
  for (double share : {levels.lower, levels.delay, levels.upper}) {
    double level = (rising ? share : 1 - share) * vdd;
    knots.push_back({crossing(time, output, level, rising, after), load * share * vdd * (rising ? 1 : -1)});
  }
  std::sort(knots.begin(), knots.end(), [](const ChargeKnot& a, const ChargeKnot& b) { return a.time < b.time; });
  return knots;
}

void checkVectorShape(const CurrentVector& vector, double load, double vdd, bool rising, const Thresholds& thresholds,
                      double referenceTime, const EdgeTiming& timing, double share, double floor,
                      const std::string& what) {
  auto levels = edgeLevels(rising, thresholds);
  liberty::CurrentVector written;
  written.time = vector.time;
  written.current = vector.current;
  written.load = load;
  written.referenceTime = referenceTime;

  // Require a sample at or past the upper level before the last one, which the consumer sets to the rail
  // A knot placed on the level may come out a rounding error short of it.
  auto waveform = liberty::integrateVector(written.time, written.current, load, vdd, rising);
  if (!(waveform.volts[waveform.volts.size() - 2] >= levels.upper * vdd * (1 - 1e-9)))
    throw Error(what + ": the vector reaches its upper slew level only in its last interval");

  // Compare the consumer's delay and slew with the transient's own
  auto edge = liberty::vectorEdge(written, vdd, rising, levels, thresholds.slewDerate);
  auto misses = [&](double value, double reference) {
    return !(std::fabs(value - reference) <= std::max(share * std::fabs(reference), floor));
  };
  if (misses(edge.delay, timing.delay) || misses(edge.slew, timing.transition))
    throw Error(what + ": the vector, integrated as OpenSTA does, gives delay " + std::to_string(edge.delay * 1e12) +
                " ps and slew " + std::to_string(edge.slew * 1e12) + " ps against " +
                std::to_string(timing.delay * 1e12) + " ps and " + std::to_string(timing.transition * 1e12) +
                " ps in the transient");
}

double vectorCharge(const CurrentVector& vector) {
  if (vector.time.size() != vector.current.size()) throw Error("vector: time and current differ in length");
  if (vector.time.size() < 2) throw Error("vector: fewer than two points");
  double charge = 0;
  for (size_t i = 0; i < vector.time.size(); ++i) {
    if (!std::isfinite(vector.time[i]) || !std::isfinite(vector.current[i]))
      throw Error("vector: non-finite point " + std::to_string(i));
    if (i && !(vector.time[i] > vector.time[i - 1])) throw Error("vector: time does not ascend at point " + std::to_string(i));
    if (i) charge += 0.5 * (vector.current[i] + vector.current[i - 1]) * (vector.time[i] - vector.time[i - 1]);
  }
  return charge;
}

void checkCharge(double charge, double expected, double share, const std::string& what) {
  if (!std::isfinite(charge) || !std::isfinite(expected) || expected == 0)
    throw Error(what + ": charge check on a non-finite or zero value");
  double error = std::fabs(charge - expected) / std::fabs(expected);
  if (error > share)
    throw Error(what + ": vector charge " + std::to_string(charge) + " C misses C*V " + std::to_string(expected) +
                " C by " + std::to_string(error * 100) + "%");
}

double settleTime(const std::vector<double>& time, const std::vector<double>& signal, bool rising, double vdd,
                  double share) {
  checkSizes(time, signal);
  auto inside = [&](double v) { return rising ? v >= vdd * (1 - share) : v <= vdd * share; };
  if (!inside(signal.back())) throw Error("measure: signal never settles within the window");
  size_t i = signal.size() - 1;
  while (i > 0 && inside(signal[i - 1])) --i;
  if (i == 0) return time.front();
  double level = rising ? vdd * (1 - share) : vdd * share;
  double a = signal[i - 1] - level, b = signal[i] - level;
  return time[i - 1] + (time[i] - time[i - 1]) * (a / (a - b));
}

void addEnergyParts(boost::json::object& result, const std::vector<double>& time, const std::vector<double>& drawn,
                    double t0, double middle, double loadEnergy, const std::string& stateBefore,
                    const std::string& stateAfter, bool heldAtStart) {
  checkSizes(time, drawn);
  double end = time.back();
  if (!(t0 < middle && middle < end)) throw Error("measure: the input's midpoint lies outside the energy window");
  double supply = integrate(time, drawn, t0, end) - loadEnergy;
  if (!std::isfinite(supply)) throw Error("measure: supply energy is not a number");
  result["supply_energy"] = supply;
  result["static_before"] = middle - t0;
  result["static_after"] = end - middle;
  result["state_before"] = stateBefore;
  result["state_after"] = stateAfter;
  if (heldAtStart) result["start_draw"] = valueAt(time, drawn, t0);
}

void internalEnergies(std::vector<boost::json::object>& results, const std::map<std::string, double>& draws) {
  auto drawOf = [&](const boost::json::object& result, const char* key) {
    const auto* state = result.if_contains(key);
    if (!state || !state->is_string()) throw Error(std::string("energy: a result without its ") + key);
    auto found = draws.find(std::string(state->as_string()));
    if (found == draws.end()) throw Error("energy: no leakage run of the state " + std::string(state->as_string()));
    return found->second;
  };
  for (auto& result : results) {
    if (!result.contains("supply_energy")) continue;
    double before = result.contains("start_draw") ? result.at("start_draw").to_number<double>()
                                                  : drawOf(result, "state_before");
    double energy = result.at("supply_energy").to_number<double>() - before * result.at("static_before").to_number<double>() -
                    drawOf(result, "state_after") * result.at("static_after").to_number<double>();
    if (!std::isfinite(energy)) throw Error("energy: not a number");
    result["energy"] = energy;
  }
}

}
