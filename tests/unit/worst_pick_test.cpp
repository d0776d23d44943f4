#include <gtest/gtest.h>

#include "charact/pulse_width.h"
#include "charact/search.h"

using ubtau::charact::leastIndex;
using ubtau::charact::slowestIndex;

TEST(WorstPick, SlowestSideStateInBothOrders) {
  EXPECT_EQ(slowestIndex({120e-12, 135e-12}), 1u);
  EXPECT_EQ(slowestIndex({135e-12, 120e-12}), 0u);
  EXPECT_EQ(slowestIndex({1e-12, 3e-12, 2e-12}), 1u);
}

TEST(WorstPick, LeastInBothOrders) {
  EXPECT_EQ(leastIndex({120e-12, 135e-12}), 0u);
  EXPECT_EQ(leastIndex({135e-12, 120e-12}), 1u);
}

TEST(WorstPick, NegativeConstraintsPickTheGreatest) {
  EXPECT_EQ(slowestIndex({-40e-12, -25e-12}), 1u);
  EXPECT_EQ(slowestIndex({-25e-12, -40e-12}), 0u);
}

TEST(WorstPick, EmptyListFails) {
  EXPECT_THROW(slowestIndex({}), std::invalid_argument);
  EXPECT_THROW(leastIndex({}), std::invalid_argument);
}

TEST(WorstPick, LongestPulseWidthInBothOrders) {
  using ubtau::charact::longestWidths;
  // CLK low, then CLK high: the longer state wins at each slew, whichever comes first
  auto longest = longestWidths({{97e-12, 312e-12}, {114e-12, 300e-12}});
  EXPECT_EQ(longest.widths, (std::vector<double>{114e-12, 312e-12}));
  EXPECT_EQ(longest.states, (std::vector<size_t>{1, 0}));
  longest = longestWidths({{114e-12, 300e-12}, {97e-12, 312e-12}});
  EXPECT_EQ(longest.widths, (std::vector<double>{114e-12, 312e-12}));
  EXPECT_EQ(longest.states, (std::vector<size_t>{0, 1}));
  EXPECT_THROW(longestWidths({}), std::invalid_argument);
  EXPECT_THROW(longestWidths({{1e-12, 2e-12}, {1e-12}}), std::invalid_argument);
}
