// Waveform measurements
#include "characterise/measure.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

#include "common/error.h"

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

size_t slowest(const std::vector<double>& values) {
  if (values.empty()) throw Error("measure: no states to pick the slowest from");
  size_t best = 0;
  for (size_t i = 0; i < values.size(); ++i) {
    if (!std::isfinite(values[i])) throw Error("measure: a state has no finite value");
    if (values[i] > values[best]) best = i;
  }
  return best;
}

bool missesBound(double interpolated, double direct, double share, double floor) {
  if (!std::isfinite(interpolated) || !std::isfinite(direct)) throw Error("measure: non-finite value in bound check");
  double error = std::fabs(interpolated - direct);
  return error > std::max(share * std::fabs(direct), floor);
}

CurrentVector resampleVector(const std::vector<double>& time, const std::vector<double>& current, double from,
                             double to, size_t maxPoints) {
  checkSizes(time, current);
  if (maxPoints < 3) throw Error("measure: a vector needs at least three points");
  if (!(to > from)) throw Error("measure: vector window is empty");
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

  // Keep the ends and the peak
  std::vector<bool> kept(t.size(), false);
  kept.front() = kept.back() = true;
  size_t peak = 0;
  for (size_t i = 0; i < y.size(); ++i)
    if (std::fabs(y[i]) > std::fabs(y[peak])) peak = i;
  kept[peak] = true;
  // Split the segment that lies farthest from its chord in area, at the
  // sample farthest from the chord. The area is taken without sign, so that
  // a segment whose overshoot and undershoot cancel is still split.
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
    if (worstArea <= 0) break;
    kept[pick] = true;
    ++count;
  }
  // Fit the values at the kept times by least squares over the whole window.
  // The fit is orthogonal to a constant, so the vector keeps the samples'
  // charge, which plain samples at the kept times would miss by about 1% on
  // sharp edges.
  std::vector<double> knots;
  for (size_t i = 0; i < t.size(); ++i)
    if (kept[i]) knots.push_back(t[i]);
  size_t m = knots.size();
  Eigen::MatrixXd mass = Eigen::MatrixXd::Zero(m, m);
  Eigen::VectorXd load = Eigen::VectorXd::Zero(m);
  for (size_t k = 0; k + 1 < m; ++k) {
    double h = knots[k + 1] - knots[k];
    mass(k, k) += h / 3;
    mass(k + 1, k + 1) += h / 3;
    mass(k, k + 1) += h / 6;
    mass(k + 1, k) += h / 6;
  }
  size_t knot = 0;
  for (size_t i = 1; i < t.size(); ++i) {
    while (knot + 2 < m && t[i - 1] >= knots[knot + 1]) ++knot;
    double a = t[i - 1], b = t[i], h = knots[knot + 1] - knots[knot];
    double ya = y[i - 1], yb = y[i];
    // Hat functions of the two knots around this sample interval, at its ends
    double upA = (a - knots[knot]) / h, upB = (b - knots[knot]) / h;
    double product = (b - a) / 6;
    load(knot + 1) += product * (2 * ya * upA + ya * upB + yb * upA + 2 * yb * upB);
    load(knot) += product * (2 * ya * (1 - upA) + ya * (1 - upB) + yb * (1 - upA) + 2 * yb * (1 - upB));
  }
  Eigen::VectorXd values = mass.ldlt().solve(load);
  CurrentVector out;
  for (size_t k = 0; k < m; ++k) {
    if (!std::isfinite(values(k))) throw Error("measure: vector fit failed");
    out.time.push_back(knots[k]);
    out.current.push_back(values(k));
  }
  return out;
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

}
