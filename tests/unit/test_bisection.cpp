// Constraint search tests
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>

#include "characterise/bisection.h"
#include "common/error.h"

using vorcc::Error;
using vorcc::characterise::Bisection;
using vorcc::characterise::Trial;
using vorcc::characterise::trialPasses;

namespace {

// Run a search against a cell that is right at or above the boundary, with a
// constant delay unless another cell is given
Bisection search(double boundary, double low, double high, int moves, int steps,
                 std::function<Trial(double)> cell = {}) {
  if (!cell) cell = [boundary](double offset) { return Trial{offset >= boundary, 0.3}; };
  Bisection bisection(low, high, 0.00025, moves, steps, 0.1, true);
  while (auto offset = bisection.next()) bisection.record(cell(*offset));
  std::cout << "bisection: boundary " << boundary << " ns, " << bisection.runs() << " runs, "
            << (bisection.failed() ? bisection.failure() : "found " + std::to_string(bisection.result())) << "\n";
  return bisection;
}

}

TEST(Bisection, FindsTheBoundaryWithinTheResolution) {
  Bisection found = search(0.4321, -1, 2, 2, 14);
  ASSERT_FALSE(found.failed());
  EXPECT_GE(found.result(), 0.4321);
  EXPECT_LE(found.result() - 0.4321, 0.00025);
  EXPECT_DOUBLE_EQ(*found.settled(), 0.3);
  EXPECT_EQ(found.runs(), 2 + 14);
}

TEST(Bisection, DelayPushOutMovesTheBoundary) {
  // The value is right from 0 ns, but the delay passes 110% of the settled one later
  auto cell = [](double offset) {
    return Trial{offset >= 0, 0.3 + 0.01 / std::max(offset + 0.001, 1e-6)};
  };
  Bisection found = search(0, -1, 2, 2, 14, cell);
  ASSERT_FALSE(found.failed());
  double settled = *found.settled();
  // Solve 0.3 + 0.01 / (x + 0.001) = 1.1 settled for the expected boundary
  double expected = 0.01 / (1.1 * settled - 0.3) - 0.001;
  std::cout << "bisection: push-out boundary " << expected << " ns, found " << found.result() << "\n";
  EXPECT_GE(found.result(), expected);
  EXPECT_LE(found.result() - expected, 0.00025);
}

TEST(Bisection, BoundaryJustInsideTheLastMoveIsFound) {
  // Top moves 2 -> 5 -> 11 ns with moves = 2, so 10.99 ns lies inside the last
  Bisection inside = search(10.99, -1, 2, 2, 16);
  ASSERT_FALSE(inside.failed()) << inside.failure();
  EXPECT_NEAR(inside.result(), 10.99, 0.0003);

  // Just outside it the search fails after its fixed count of moves
  Bisection outside = search(11.01, -1, 2, 2, 16);
  ASSERT_TRUE(outside.failed());
  EXPECT_NE(outside.failure().find("top of the range"), std::string::npos);
  EXPECT_EQ(outside.runs(), 3);

  // The same below: bottom moves -1 -> -4 -> -10 ns
  Bisection below = search(-9.99, -1, 2, 2, 18);
  ASSERT_FALSE(below.failed()) << below.failure();
  EXPECT_NEAR(below.result(), -9.99, 0.0003);
  Bisection past = search(-10.01, -1, 2, 2, 18);
  ASSERT_TRUE(past.failed());
  EXPECT_NE(past.failure().find("bottom of the range"), std::string::npos);
}

TEST(Bisection, HalvingCountJustShortFails) {
  // 3 ns in 14 halvings comes to 0.18 ps, in 13 to 0.37 ps, past 0.25 ps
  EXPECT_FALSE(search(0.4321, -1, 2, 2, 14).failed());
  Bisection short_ = search(0.4321, -1, 2, 2, 13);
  ASSERT_TRUE(short_.failed());
  EXPECT_NE(short_.failure().find("halvings"), std::string::npos);
}

TEST(Bisection, WrongAtBothEndsFails) {
  auto never = [](double) { return Trial{false, std::nullopt}; };
  Bisection search(-1, 2, 0.00025, 2, 14, 0.1, true);
  while (auto offset = search.next()) search.record(never(*offset));
  ASSERT_TRUE(search.failed());
  EXPECT_EQ(search.runs(), 3);
  EXPECT_THROW(search.result(), Error);
  EXPECT_THROW(search.record(Trial{true, 0.3}), Error);
}

TEST(Bisection, TimedTrialWithoutDelayFails) {
  Bisection search(-1, 2, 0.00025, 2, 14, 0.1, true);
  EXPECT_THROW(search.record(Trial{true, std::nullopt}), Error);
  EXPECT_THROW(Bisection(2, 2, 0.00025, 2, 14, 0.1, true), Error);
  EXPECT_THROW(Bisection(0, 2, 0, 2, 14, 0.1, true), Error);
}

TEST(Bisection, PushOutCriterionTakesItsOwnSettledDelay) {
  // Unequal settled delays in both orders: 0.35 ns passes against 0.4 ns and fails against 0.3 ns
  Trial trial{true, 0.35};
  EXPECT_TRUE(trialPasses(trial, 0.4, 0.1));
  EXPECT_FALSE(trialPasses(trial, 0.3, 0.1));

  // Just inside and just past 10%
  EXPECT_TRUE(trialPasses(Trial{true, 0.3299}, 0.3, 0.1));
  EXPECT_FALSE(trialPasses(Trial{true, 0.3301}, 0.3, 0.1));

  // Wrong value, untimed check, garbled delay
  EXPECT_FALSE(trialPasses(Trial{false, 0.3}, 0.3, 0.1));
  EXPECT_TRUE(trialPasses(Trial{true, std::nullopt}, std::nullopt, 0.1));
  EXPECT_THROW(trialPasses(Trial{true, std::nullopt}, 0.3, 0.1), Error);
  EXPECT_THROW(trialPasses(Trial{true, std::nan("")}, 0.3, 0.1), Error);
  EXPECT_THROW(trialPasses(Trial{true, 0.3}, 0.0, 0.1), Error);
}

TEST(Bisection, NarrowRangeTakesItsSettledDelayFromTheReference) {
  // Right from 0.2 ns, with a delay that settles far above it
  auto cell = [](double offset) { return Trial{offset >= 0.2, 0.3 + 0.002 / std::max(offset - 0.19, 1e-6)}; };
  Bisection search(0.2, 0.3, 0.00025, 2, 14, 0.1, true, 2.0);
  ASSERT_EQ(*search.next(), 2.0);
  while (auto offset = search.next()) search.record(cell(*offset));
  ASSERT_FALSE(search.failed()) << search.failure();
  double settled = 0.3 + 0.002 / 1.81;
  EXPECT_DOUBLE_EQ(*search.settled(), settled);
  double expected = 0.19 + 0.002 / (1.1 * settled - 0.3);
  std::cout << "bisection: narrow range found " << search.result() << " ns against " << expected << " ns\n";
  EXPECT_GE(search.result(), expected);
  EXPECT_LE(search.result() - expected, 0.00025);

  // A range above the boundary moves its bottom down, one below it its top up
  Bisection low(0.26, 0.3, 0.00025, 2, 16, 0.1, true, 2.0);
  while (auto offset = low.next()) low.record(cell(*offset));
  ASSERT_FALSE(low.failed()) << low.failure();
  EXPECT_NEAR(low.result(), expected, 0.00025);
  Bisection high(0.1, 0.15, 0.00025, 2, 16, 0.1, true, 2.0);
  while (auto offset = high.next()) high.record(cell(*offset));
  ASSERT_FALSE(high.failed()) << high.failure();
  EXPECT_NEAR(high.result(), expected, 0.00025);

  // Wrong at the reference fails, and a reference inside the range is refused
  Bisection wrong(0.0, 0.05, 0.00025, 2, 16, 0.1, true, 0.1);
  wrong.record(Trial{false, std::nullopt});
  EXPECT_TRUE(wrong.failed());
  EXPECT_THROW(Bisection(0.0, 0.5, 0.00025, 2, 16, 0.1, true, 0.4), Error);
}
