#include <string>

#include <gtest/gtest.h>

#include "liberty/table.h"

using namespace ubtau::liberty;

namespace {

// Corners all differ and the surface is not one bilinear patch
Table grid3x3() {
  Table table;
  table.index1 = {0.1, 0.5, 2.0};
  table.index2 = {0.001, 0.01, 0.1};
  table.values = {1, 2, 4, 3, 5, 9, 7, 11, 20};
  return table;
}

Table line3() {
  Table table;
  table.index1 = {0.1, 0.5, 2.0};
  table.values = {1, 3, 10};
  return table;
}

double linear(double x, double x0, double x1, double y0, double y1) { return y0 + (y1 - y0) * (x - x0) / (x1 - x0); }

// Along index_2 on both rows, then along index_1
double byHand(const Table& table, size_t i, size_t j, double x1, double x2) {
  double low = linear(x2, table.index2[j], table.index2[j + 1], table.at(i, j), table.at(i, j + 1));
  double high = linear(x2, table.index2[j], table.index2[j + 1], table.at(i + 1, j), table.at(i + 1, j + 1));
  return linear(x1, table.index1[i], table.index1[i + 1], low, high);
}

const double tolerance = 1e-12;

}  // namespace

// Inside the grid

TEST(TableLookup, ExactOnGridPoints) {
  Table table = grid3x3();
  TableLookup lookup(table, TableLookup::Extrapolation::refuse);
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j) EXPECT_DOUBLE_EQ(lookup.value(table.index1[i], table.index2[j]), table.at(i, j));
}

TEST(TableLookup, InsideFirstAndLastInterval) {
  Table table = grid3x3();
  TableLookup lookup(table, TableLookup::Extrapolation::refuse);
  EXPECT_NEAR(lookup.value(0.3, 0.005), byHand(table, 0, 0, 0.3, 0.005), tolerance);
  EXPECT_NEAR(lookup.value(1.2, 0.05), byHand(table, 1, 1, 1.2, 0.05), tolerance);
}

TEST(TableLookup, MixedIntervalsInBothOrders) {
  Table table = grid3x3();
  TableLookup lookup(table, TableLookup::Extrapolation::refuse);
  EXPECT_NEAR(lookup.value(0.3, 0.05), byHand(table, 0, 1, 0.3, 0.05), tolerance);
  EXPECT_NEAR(lookup.value(1.2, 0.005), byHand(table, 1, 0, 1.2, 0.005), tolerance);
}

TEST(TableLookup, OnEachEdge) {
  Table table = grid3x3();
  TableLookup lookup(table, TableLookup::Extrapolation::refuse);
  EXPECT_NEAR(lookup.value(0.1, 0.005), linear(0.005, 0.001, 0.01, 1, 2), tolerance);
  EXPECT_NEAR(lookup.value(2.0, 0.05), linear(0.05, 0.01, 0.1, 11, 20), tolerance);
  EXPECT_NEAR(lookup.value(0.3, 0.001), linear(0.3, 0.1, 0.5, 1, 3), tolerance);
  EXPECT_NEAR(lookup.value(1.2, 0.1), linear(1.2, 0.5, 2.0, 9, 20), tolerance);
  EXPECT_EQ(lookup.extrapolations(), 0);
}

// Off the grid

TEST(TableLookup, JustPastEachEdgeIsRefused) {
  Table table = grid3x3();
  TableLookup lookup(table, TableLookup::Extrapolation::refuse, "cell_rise A->Y");
  EXPECT_THROW(lookup.value(0.09, 0.005), OutOfGrid);
  EXPECT_THROW(lookup.value(2.01, 0.05), OutOfGrid);
  EXPECT_THROW(lookup.value(0.3, 0.0009), OutOfGrid);
  EXPECT_THROW(lookup.value(1.2, 0.101), OutOfGrid);

  try {
    lookup.value(2.01, 0.05);
    FAIL();
  } catch (const OutOfGrid& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("cell_rise A->Y"), std::string::npos) << message;
    EXPECT_NE(message.find("2.01"), std::string::npos) << message;
    EXPECT_NE(message.find("[0.1, 2]"), std::string::npos) << message;
  }
}

TEST(TableLookup, JustPastEachEdgeExtrapolatesOnEdgeSegment) {
  Table table = grid3x3();
  TableLookup lookup(table, TableLookup::Extrapolation::allow);

  EXPECT_NEAR(lookup.value(0.09, 0.005), byHand(table, 0, 0, 0.09, 0.005), tolerance);
  EXPECT_EQ(lookup.extrapolations(), 1);
  EXPECT_NEAR(lookup.value(2.01, 0.05), byHand(table, 1, 1, 2.01, 0.05), tolerance);
  EXPECT_EQ(lookup.extrapolations(), 2);
  EXPECT_NEAR(lookup.value(0.3, 0.0009), byHand(table, 0, 0, 0.3, 0.0009), tolerance);
  EXPECT_EQ(lookup.extrapolations(), 3);
  EXPECT_NEAR(lookup.value(1.2, 0.101), byHand(table, 1, 1, 1.2, 0.101), tolerance);
  EXPECT_EQ(lookup.extrapolations(), 4);

  // on the edge line itself, the edge segment alone
  EXPECT_NEAR(lookup.value(2.5, 0.1), linear(2.5, 0.5, 2.0, 9, 20), tolerance);
  EXPECT_EQ(lookup.extrapolations(), 5);

  // off both axes counts once; inside counts nothing
  EXPECT_NEAR(lookup.value(3.0, 0.0005), byHand(table, 1, 0, 3.0, 0.0005), tolerance);
  EXPECT_EQ(lookup.extrapolations(), 6);
  lookup.value(0.3, 0.005);
  EXPECT_EQ(lookup.extrapolations(), 6);
}

// One dimension and degenerate axes

TEST(TableLookup, OneDimensional) {
  Table table = line3();
  TableLookup refuse(table, TableLookup::Extrapolation::refuse, "mpw");
  for (size_t i = 0; i < 3; ++i) EXPECT_DOUBLE_EQ(refuse.value(table.index1[i]), table.values[i]);
  EXPECT_NEAR(refuse.value(0.3), linear(0.3, 0.1, 0.5, 1, 3), tolerance);
  EXPECT_NEAR(refuse.value(1.2), linear(1.2, 0.5, 2.0, 3, 10), tolerance);
  EXPECT_THROW(refuse.value(0.09), OutOfGrid);
  EXPECT_THROW(refuse.value(2.01), OutOfGrid);

  TableLookup allow(table, TableLookup::Extrapolation::allow);
  EXPECT_NEAR(allow.value(0.09), linear(0.09, 0.1, 0.5, 1, 3), tolerance);
  EXPECT_EQ(allow.extrapolations(), 1);
  EXPECT_NEAR(allow.value(2.01), linear(2.01, 0.5, 2.0, 3, 10), tolerance);
  EXPECT_EQ(allow.extrapolations(), 2);
}

TEST(TableLookup, SinglePointAxisIsConstant) {
  Table table;
  table.index1 = {0.2};
  table.index2 = {0.001, 0.01};
  table.values = {1, 2};
  TableLookup lookup(table, TableLookup::Extrapolation::refuse);
  EXPECT_NEAR(lookup.value(5.0, 0.005), linear(0.005, 0.001, 0.01, 1, 2), tolerance);
  EXPECT_NEAR(lookup.value(0.0, 0.005), linear(0.005, 0.001, 0.01, 1, 2), tolerance);
  EXPECT_THROW(lookup.value(0.2, 0.02), OutOfGrid);
}

TEST(TableLookup, ScalarIgnoresArguments) {
  Table table;
  table.values = {0.5};
  TableLookup lookup(table, TableLookup::Extrapolation::refuse);
  EXPECT_DOUBLE_EQ(lookup.value(7.0, -3.0), 0.5);
  EXPECT_EQ(lookup.extrapolations(), 0);
}

// Reading and building table groups

namespace {

Group templateGroup() {
  Group group;
  group.type = "lu_table_template";
  group.names = {"delay_3x3"};
  group.setComplex("index_1", {"0.1, 0.5, 2.0"});
  group.setComplex("index_2", {"0.001, 0.01, 0.1"});
  return group;
}

// Line of the refusal of a table group with these values, or -1
int refusedLine(const std::string& index1, const std::vector<std::string>& values) {
  Group group;
  group.type = "cell_rise";
  group.names = {"delay_3x3"};
  group.file = "inline.lib";
  group.line = 42;
  group.setComplex("index_1", {index1});
  group.setComplex("values", values);
  Group tableTemplate = templateGroup();
  try {
    readTable(group, &tableTemplate);
  } catch (const LibertyError& error) {
    EXPECT_EQ(error.file(), "inline.lib");
    return error.line();
  }
  return -1;
}

}  // namespace

TEST(ReadTable, IndicesFromTemplate) {
  Group group = tableGroup("cell_rise", "delay_3x3", grid3x3());
  group.removeAttribute("index_1");
  group.removeAttribute("index_2");
  Group tableTemplate = templateGroup();
  Table table = readTable(group, &tableTemplate);
  EXPECT_EQ(table.index1, grid3x3().index1);
  EXPECT_EQ(table.index2, grid3x3().index2);
  EXPECT_EQ(table.values, grid3x3().values);
}

TEST(ReadTable, BuiltGroupReadsBack) {
  for (const Table& original : {grid3x3(), line3()}) {
    Table table = readTable(tableGroup("cell_rise", "delay", original));
    EXPECT_EQ(table.index1, original.index1);
    EXPECT_EQ(table.index2, original.index2);
    EXPECT_EQ(table.values, original.values);
  }
}

TEST(ReadTable, Scalar) {
  Group group;
  group.type = "rise_power";
  group.names = {"scalar"};
  group.setComplex("values", {"0.1"});
  Table table = readTable(group);
  EXPECT_TRUE(table.index1.empty());
  EXPECT_TRUE(table.index2.empty());
  EXPECT_EQ(table.values, std::vector<double>{0.1});
}

TEST(ReadTable, RefusesBadTables) {
  EXPECT_EQ(refusedLine("0.1, 0.5, 2.0", {"1, 2, 4", "3, 5, 9", "7, 11, 20"}), -1);
  EXPECT_EQ(refusedLine("0.1, 0.5, 2.0", {"1, 2, 4", "3, 5, 9"}), 42);
  EXPECT_EQ(refusedLine("0.1, 0.5, 2.0", {"1, 2, 4", "3, 5", "7, 11, 20, 21"}), 42);
  EXPECT_EQ(refusedLine("0.1, 2.0, 0.5", {"1, 2, 4", "3, 5, 9", "7, 11, 20"}), 42);
  EXPECT_EQ(refusedLine("0.5, 0.1, 2.0", {"1, 2, 4", "3, 5, 9", "7, 11, 20"}), 42);
  EXPECT_EQ(refusedLine("0.1, 0.5, 0.5", {"1, 2, 4", "3, 5, 9", "7, 11, 20"}), 42);
  EXPECT_EQ(refusedLine("0.1, 0.5, 2.0", {"1, 2, 4", "3, 5x, 9", "7, 11, 20"}), 42);
  EXPECT_EQ(refusedLine("0.1, , 2.0", {"1, 2, 4", "3, 5, 9", "7, 11, 20"}), 42);
}
