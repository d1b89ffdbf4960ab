// Constraint search by bisection
#include "characterise/bisection.h"

#include <cmath>
#include <cstdio>

#include "common/error.h"

namespace vorcc::characterise {

bool trialPasses(const Trial& trial, std::optional<double> settled, double degrade) {
  if (!trial.right) return false;
  if (!settled) return true;
  if (!trial.delay) throw Error("a timed check has a trial without its delay");
  if (!std::isfinite(*trial.delay) || !std::isfinite(*settled) || !(*settled > 0))
    throw Error("a timed check has a delay or settled delay that is not a positive number");
  return *trial.delay <= (1 + degrade) * *settled;
}

Bisection::Bisection(double low, double high, double resolution, int moves, int steps, double degrade, bool timed,
                     std::optional<double> reference)
    : low_(low), high_(high), width_(high - low), resolution_(resolution), moves_(moves), steps_(steps),
      degrade_(degrade), timed_(timed), reference_(reference) {
  if (!(high > low) || !(resolution > 0) || moves < 0 || steps < 1 || !(degrade > 0))
    throw Error("bisection: bad range, resolution, counts or degrade");
  if (reference && !(*reference > high)) throw Error("bisection: the reference offset must lie above the range");
  if (reference && timed) state_ = State::reference;
}

std::optional<double> Bisection::next() const {
  switch (state_) {
    case State::reference: return *reference_;
    case State::top: return high_;
    case State::bottom: return low_;
    case State::halving: return 0.5 * (low_ + high_);
    default: return std::nullopt;
  }
}

void Bisection::fail(const std::string& why) {
  state_ = State::failed;
  failure_ = why;
}

void Bisection::record(const Trial& trial) {
  if (finished()) throw Error("bisection: a trial after the search ended");
  ++runs_;
  char text[200];

  // Reference offset: right, and it sets the settled delay
  if (state_ == State::reference) {
    if (!trial.right) {
      std::snprintf(text, sizeof text, "wrong at the reference offset (%.4g ns)", *reference_);
      return fail(text);
    }
    if (!trial.delay) throw Error("a timed check has a trial without its delay");
    settled_ = *trial.delay;
    state_ = State::top;
    return;
  }

  // Top of the range: it must pass, and without a reference it sets the settled delay
  if (state_ == State::top) {
    bool judged = reference_ && timed_;
    if (!judged && trial.right && timed_ && !trial.delay) throw Error("a timed check has a trial without its delay");
    if (judged ? trialPasses(trial, settled_, degrade_) : trial.right) {
      if (!judged && timed_) settled_ = *trial.delay;
      state_ = State::bottom;
      return;
    }
    if (topMoves_ == moves_) {
      std::snprintf(text, sizeof text, "%s at the top of the range (%.4g ns) after %d moves", judged ? "fails" : "wrong",
                    high_, moves_);
      return fail(text);
    }
    ++topMoves_;
    low_ = high_;
    high_ += width_;
    width_ *= 2;
    // A top that reaches the reference needs no run of its own
    if (judged && high_ >= *reference_) {
      high_ = *reference_;
      state_ = State::bottom;
    }
    return;
  }

  bool pass = trialPasses(trial, settled_, degrade_);

  // Bottom of the range: it must fail
  if (state_ == State::bottom) {
    if (!pass) {
      state_ = State::halving;
    } else if (bottomMoves_ == moves_) {
      std::snprintf(text, sizeof text, "passes at the bottom of the range (%.4g ns) after %d moves", low_, moves_);
      return fail(text);
    } else {
      ++bottomMoves_;
      high_ = low_;
      low_ -= width_;
      width_ *= 2;
      return;
    }
  } else {
    (pass ? high_ : low_) = 0.5 * (low_ + high_);
    ++halvings_;
  }

  // Halve until the bracket is within the resolution, or the count runs out
  if (high_ - low_ <= resolution_) {
    state_ = State::found;
  } else if (halvings_ == steps_) {
    std::snprintf(text, sizeof text, "bracket still %.3g ps wide after %d halvings", (high_ - low_) * 1e3, steps_);
    fail(text);
  }
}

double Bisection::result() const {
  if (state_ != State::found) throw Error("bisection: no result (" + (failure_.empty() ? "unfinished" : failure_) + ")");
  return high_;
}

}
