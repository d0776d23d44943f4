#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "liberty/library_diff.h"

using namespace ubtau::liberty;

namespace {

const std::string fixtures = std::string(UBTAU_SOURCE_DIR) + "/tests/fixtures/liberty/";

// One cell with a delay table, a setup table, a pin capacitance and a
// leakage value. The marked numbers are replaced by the test.
std::string library(const std::string& delay = "0.2", const std::string& setup = "0.05",
                    const std::string& capacitance = "0.0037", const std::string& leakage = "450",
                    const std::string& loads = "0.001, 0.01", bool withSetup = true) {
  std::string text = R"(library (tiny) {
  time_unit : "1ns";
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.01");
  }
  cell (dff) {
    area : 10.5;
    leakage_power () {
      when : "!CLK";
      value : )" + leakage + R"(;
    }
    leakage_power () {
      when : "CLK";
      value : 420;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.5");
          index_2 (")" + loads + R"(");
          values ("0.1, )" + delay + R"(", "0.3, 0.4");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : )" + capacitance + R"(;
)";
  if (withSetup)
    text += R"(      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_template) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.01, )" + setup + R"(", "0.03, 0.04");
        }
      }
)";
  text += "    }\n  }\n}\n";
  return text;
}

LibraryDiff diff(const std::string& a, const std::string& b) {
  static Group libraryA, libraryB;
  libraryA = readLibertyText(a, "a.lib");
  libraryB = readLibertyText(b, "b.lib");
  return LibraryDiff(libraryA, libraryB);
}

const KindSummary& kind(const LibraryDiff& result, const std::string& name) {
  for (const auto& summary : result.kinds())
    if (summary.kind == name)
      return summary;
  throw std::runtime_error("no kind " + name);
}

std::string printed(const LibraryDiff& result, double limit = 0.001) {
  std::ostringstream out;
  result.print(out, limit);
  return out.str();
}

}  // namespace

TEST(RelativeChange, IsAgainstTheLargerMagnitude) {
  EXPECT_DOUBLE_EQ(relativeChange(1.0, 1.002), 0.002 / 1.002);
  EXPECT_DOUBLE_EQ(relativeChange(1.002, 1.0), 0.002 / 1.002);
  EXPECT_DOUBLE_EQ(relativeChange(-0.5, 0.5), 2.0);
  EXPECT_EQ(relativeChange(0.0, 0.0), 0.0);
}

TEST(RelativeChange, ZeroAgainstATinyValueIsAWholeChange) {
  EXPECT_EQ(relativeChange(0.0, 1e-12), 1.0);
  EXPECT_EQ(relativeChange(-1e-12, 0.0), 1.0);
}

TEST(LibraryDiff, SameFileHasNoChange) {
  auto result = diff(library(), library());
  EXPECT_TRUE(result.structure().empty());
  EXPECT_TRUE(result.within(0.0));
  ASSERT_TRUE(result.largest());
  EXPECT_EQ(result.largest()->relative, 0.0);
  EXPECT_EQ(kind(result, "rising_edge cell_rise").values, 4u);
  EXPECT_EQ(kind(result, "setup_rising rise_constraint").values, 4u);
  EXPECT_EQ(kind(result, "leakage_power").values, 2u);
  EXPECT_EQ(kind(result, "capacitance").values, 1u);
  EXPECT_EQ(kind(result, "area").values, 1u);
}

// 0.2 to 0.2002201 is 1.099e-3 of the larger, to 0.2001799 is 0.899e-3
TEST(LibraryDiff, TableValueJustPastTheLimitFailsInBothOrders) {
  for (bool swap : {false, true}) {
    auto a = library("0.2"), b = library("0.2002201");
    auto result = swap ? diff(b, a) : diff(a, b);
    EXPECT_FALSE(result.within(0.001)) << swap;
    const auto& worst = kind(result, "rising_edge cell_rise").largest;
    EXPECT_GT(worst.relative, 1.0e-3);
    EXPECT_LT(worst.relative, 1.1e-3);
    EXPECT_EQ(worst.place, "cell(dff)/pin(Q)/timing[related_pin=CLK, timing_type=rising_edge]/"
                           "cell_rise(delay_template) (0.02, 0.01)");
    EXPECT_NE(printed(result).find("PAST LIMIT"), std::string::npos);
  }
}

TEST(LibraryDiff, TableValueJustWithinTheLimitPassesInBothOrders) {
  for (bool swap : {false, true}) {
    auto a = library("0.2"), b = library("0.2001799");
    auto result = swap ? diff(b, a) : diff(a, b);
    EXPECT_TRUE(result.within(0.001)) << swap;
    EXPECT_GT(kind(result, "rising_edge cell_rise").largest.relative, 0.8e-3);
    EXPECT_LT(kind(result, "rising_edge cell_rise").largest.relative, 1.0e-3);
    EXPECT_EQ(printed(result).find("PAST LIMIT"), std::string::npos);
  }
}

TEST(LibraryDiff, SimpleNumberJustPastAndWithinTheLimit) {
  for (bool swap : {false, true}) {
    auto past = swap ? diff(library("0.2", "0.05", "0.0037041"), library()) : diff(library(), library("0.2", "0.05", "0.0037041"));
    EXPECT_FALSE(past.within(0.001)) << swap;
    EXPECT_EQ(kind(past, "capacitance").largest.place, "cell(dff)/pin(D)/capacitance");

    auto inside = swap ? diff(library("0.2", "0.05", "0.0037033"), library()) : diff(library(), library("0.2", "0.05", "0.0037033"));
    EXPECT_TRUE(inside.within(0.001)) << swap;
  }
}

TEST(LibraryDiff, LeakageIsPairedByWhen) {
  auto result = diff(library(), library("0.2", "0.05", "0.0037", "451"));
  const auto& worst = kind(result, "leakage_power").largest;
  EXPECT_EQ(worst.place, "cell(dff)/leakage_power[when=!CLK]/value");
  EXPECT_EQ(worst.a, 450);
  EXPECT_EQ(worst.b, 451);
  EXPECT_FALSE(result.within(0.001));
}

// The kind's largest is kept wherever it stands, first or last in the table
TEST(LibraryDiff, LargestOfAKindInEitherOrder) {
  std::string a = library();
  std::string first = a, last = a;
  first.replace(first.find("\"0.1, 0.2\""), 10, "\"0.11, 0.2001\"");
  last.replace(last.find("\"0.3, 0.4\""), 10, "\"0.3001, 0.44\"");
  auto resultFirst = diff(a, first), resultLast = diff(a, last);
  EXPECT_NE(kind(resultFirst, "rising_edge cell_rise").largest.place.find("(0.02, 0.001)"), std::string::npos);
  EXPECT_EQ(kind(resultFirst, "rising_edge cell_rise").largest.b, 0.11);
  EXPECT_NE(kind(resultLast, "rising_edge cell_rise").largest.place.find("(0.5, 0.01)"), std::string::npos);
  EXPECT_EQ(kind(resultLast, "rising_edge cell_rise").largest.b, 0.44);
}

TEST(LibraryDiff, LargestOverAllKindsInEitherOrder) {
  auto delayWorse = diff(library(), library("0.21", "0.0501"));
  ASSERT_TRUE(delayWorse.largest());
  EXPECT_EQ(delayWorse.largest()->kind, "rising_edge cell_rise");
  auto setupWorse = diff(library(), library("0.2001", "0.06"));
  ASSERT_TRUE(setupWorse.largest());
  EXPECT_EQ(setupWorse.largest()->kind, "setup_rising rise_constraint");
}

TEST(LibraryDiff, ValueAgainstZeroIsNotHidden) {
  auto result = diff(library("0.2", "0"), library("0.2", "1e-06"));
  EXPECT_EQ(kind(result, "setup_rising rise_constraint").largest.relative, 1.0);
  EXPECT_FALSE(result.within(0.001));
  EXPECT_NE(printed(result).find("max(|A|, |B|)"), std::string::npos);
}

TEST(LibraryDiff, MissingTableIsNamedInBothOrders) {
  auto place = "cell(dff)/pin(D)/timing[related_pin=CLK, timing_type=setup_rising]";
  auto missingInB = diff(library(), library("0.2", "0.05", "0.0037", "450", "0.001, 0.01", false));
  ASSERT_EQ(missingInB.structure().size(), 1u);
  EXPECT_EQ(missingInB.structure().front(), std::string("only in A: ") + place);
  EXPECT_FALSE(missingInB.within(1.0));

  auto missingInA = diff(library("0.2", "0.05", "0.0037", "450", "0.001, 0.01", false), library());
  ASSERT_EQ(missingInA.structure().size(), 1u);
  EXPECT_EQ(missingInA.structure().front(), std::string("only in B: ") + place);
  EXPECT_FALSE(missingInA.within(1.0));
  EXPECT_NE(printed(missingInA).find("structure: only in B: "), std::string::npos);
}

TEST(LibraryDiff, OtherIndicesAreNamed) {
  for (bool swap : {false, true}) {
    auto a = library(), b = library("0.2", "0.05", "0.0037", "450", "0.001, 0.011");
    auto result = swap ? diff(b, a) : diff(a, b);
    ASSERT_EQ(result.structure().size(), 1u);
    EXPECT_EQ(result.structure().front().rfind("other indices: ", 0), 0u) << result.structure().front();
    EXPECT_NE(result.structure().front().find("cell_rise(delay_template) index_2"), std::string::npos);
    EXPECT_FALSE(result.within(1.0));
  }
}

TEST(LibraryDiff, ThreeRowsAgainstTwoAreOtherIndices) {
  std::string a = library(), b = library();
  const std::string twoRows = "index_1 (\"0.02, 0.5\");\n          index_2 (\"0.001, 0.01\");\n"
                              "          values (\"0.1, 0.2\", \"0.3, 0.4\");";
  const std::string threeRows = "index_1 (\"0.02, 0.5, 1\");\n          index_2 (\"0.001, 0.01\");\n"
                                "          values (\"0.1, 0.2\", \"0.3, 0.4\", \"0.5, 0.6\");";
  b.replace(b.find(twoRows), twoRows.size(), threeRows);
  for (bool swap : {false, true}) {
    auto result = swap ? diff(b, a) : diff(a, b);
    ASSERT_EQ(result.structure().size(), 1u);
    EXPECT_EQ(result.structure().front().rfind("other indices: ", 0), 0u) << result.structure().front();
    EXPECT_FALSE(result.within(1.0));
  }
}

TEST(LibraryDiff, TextAttributeThatDiffersIsStructure) {
  std::string b = library();
  b.replace(b.find("direction : input"), 17, "direction : inout");
  auto result = diff(library(), b);
  ASSERT_EQ(result.structure().size(), 1u);
  EXPECT_EQ(result.structure().front(), "differs: cell(dff)/pin(D)/direction: A input, B inout");
}

TEST(LibraryDiff, GarbledTableFails) {
  std::string b = library("0.2x");
  EXPECT_THROW(diff(library(), b), LibertyError);
  EXPECT_THROW(diff(b, library()), LibertyError);
}

TEST(LibraryDiff, GarbledOrMissingFileFails) {
  std::string text = library();
  EXPECT_THROW(readLibertyText(text.substr(0, text.size() / 2), "cut.lib"), LibertyError);
  EXPECT_THROW(readLibertyFile(fixtures + "nokit.lib"), LibertyError);
}
