// Constraint search by bisection
#pragma once
#include <optional>
#include <string>

namespace vorcc::characterise {

// What one run at an offset gives: whether the stored value came out right,
// and the delay to the output's last threshold crossing (ns), when the check
// times one
struct Trial {
  bool right = false;
  std::optional<double> delay;
};

// Whether a trial passes against the settled delay: the stored value is right
// and the delay grows by no more than degrade (0.1 for 10%) over it. A check
// without a timed output passes on the value alone.
bool trialPasses(const Trial& trial, std::optional<double> settled, double degrade);

// The least offset at which a check passes, found in rounds so that many
// searches can share ngspice runs. The top of the range runs first and gives
// the settled delay, then the bottom, which must fail. An end that does not
// hold moves out by the range's width, doubled each time, at most 'moves'
// times. Then 'steps' halvings must bring the bracket within the resolution.
// The result is the passing end of the last bracket. A narrow range around a
// guess takes its settled delay from a run at a separate, far offset first.
class Bisection {
 public:
  Bisection(double low, double high, double resolution, int moves, int steps, double degrade, bool timed,
            std::optional<double> reference = std::nullopt);

  // Offset to run next; empty once the search has ended
  std::optional<double> next() const;
  void record(const Trial& trial);

  bool finished() const { return state_ == State::found || state_ == State::failed; }
  bool failed() const { return state_ == State::failed; }
  double result() const;  // throws unless found
  std::optional<double> settled() const { return settled_; }
  const std::string& failure() const { return failure_; }
  int runs() const { return runs_; }
  double low() const { return low_; }
  double high() const { return high_; }

 private:
  enum class State { reference, top, bottom, halving, found, failed };
  void fail(const std::string& why);

  State state_ = State::top;
  double low_, high_, width_, resolution_;
  int moves_, steps_, topMoves_ = 0, bottomMoves_ = 0, halvings_ = 0, runs_ = 0;
  double degrade_;
  bool timed_;
  std::optional<double> settled_, reference_;
  std::string failure_;
};

}
