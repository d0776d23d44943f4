#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "liberty/table.h"

using namespace ubtau::liberty;

namespace {

const std::string fixtures = std::string(UBTAU_SOURCE_DIR) + "/tests/fixtures/liberty/";

std::string kitTypical() {
  const char* root = std::getenv("PDK_ROOT");
  return root ? std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
              : std::string();
}

// Line the reader refused at, or -1 when it read the text
int refusedLine(const std::string& text) {
  try {
    readLibertyText(text, "inline.lib");
  } catch (const LibertyError& error) {
    EXPECT_EQ(error.file(), "inline.lib");
    return error.line();
  }
  return -1;
}

void expectSameTree(const Group& a, const Group& b) {
  ASSERT_EQ(a.type, b.type);
  ASSERT_EQ(a.names, b.names) << a.type;
  ASSERT_EQ(a.attributes.size(), b.attributes.size()) << a.type << " " << a.name();
  for (size_t i = 0; i < a.attributes.size(); ++i) {
    const Attribute& x = a.attributes[i];
    const Attribute& y = b.attributes[i];
    EXPECT_EQ(x.name, y.name);
    EXPECT_EQ(x.values, y.values) << x.name;
    EXPECT_EQ(x.complex, y.complex) << x.name;
    EXPECT_EQ(x.quoted, y.quoted) << x.name;
  }
  ASSERT_EQ(a.groups.size(), b.groups.size()) << a.type << " " << a.name();
  for (size_t i = 0; i < a.groups.size(); ++i) expectSameTree(a.groups[i], b.groups[i]);
}

}  // namespace

// Refusals

TEST(LibertyReader, MissingFileIsNamed) {
  const std::string path = fixtures + "nokit.lib";
  try {
    readLibertyFile(path);
    FAIL() << "read a missing file";
  } catch (const LibertyError& error) {
    EXPECT_EQ(error.file(), path);
    EXPECT_EQ(std::string(error.what()).rfind(path + ":", 0), 0u) << error.what();
  }
}

TEST(LibertyReader, MissingClosingBraceGivesGroupLine) {
  try {
    readLibertyFile(fixtures + "missing_brace.lib");
    FAIL() << "read an unterminated library";
  } catch (const LibertyError& error) {
    EXPECT_EQ(error.file(), fixtures + "missing_brace.lib");
    EXPECT_EQ(error.line(), 1);
    EXPECT_NE(std::string(error.what()).find("missing_brace.lib:1: "), std::string::npos) << error.what();
  }
}

TEST(LibertyReader, MissingColonGivesAttributeLine) {
  try {
    readLibertyFile(fixtures + "missing_colon.lib");
    FAIL() << "read an attribute without a colon";
  } catch (const LibertyError& error) {
    EXPECT_EQ(error.file(), fixtures + "missing_colon.lib");
    EXPECT_EQ(error.line(), 5);
  }
}

TEST(LibertyReader, MissingSemicolonGivesAttributeLine) {
  EXPECT_EQ(refusedLine("library (nokit) {\n  area : 1\n  cell (a) { }\n}\n"), 2);
  EXPECT_EQ(refusedLine("library (nokit) {\n  index_1 (\"1, 2\")\n}\n"), 2);
}

TEST(LibertyReader, StrayTokensGiveTheirLine) {
  EXPECT_EQ(refusedLine("library (nokit) {\n  area : 1;\n  ;\n}\n"), 3);
  EXPECT_EQ(refusedLine("library (nokit) {\n}\n}\n"), 3);
  EXPECT_EQ(refusedLine("library (nokit) {\n  /* open\n comment\n"), 2);
  EXPECT_EQ(refusedLine("library (nokit) {\n  cell (a {\n  }\n}\n"), 2);
}

TEST(LibertyReader, TableSizeMismatchGivesTableLine) {
  Group library = readLibertyFile(fixtures + "bad_table.lib");
  const Group* cellRise = library.child("cell", "inv_1")->child("pin", "Y")->child("timing")->child("cell_rise");
  ASSERT_NE(cellRise, nullptr);
  try {
    readTable(*cellRise, library.child("lu_table_template", "delay_2x3"));
    FAIL() << "read a table of five values over a 2 x 3 grid";
  } catch (const LibertyError& error) {
    EXPECT_EQ(error.file(), fixtures + "bad_table.lib");
    EXPECT_EQ(error.line(), 12);
  }
}

// Syntax

TEST(LibertyReader, KeepsLinesCommentsAndContinuations) {
  Group library = readLibertyFile(fixtures + "small.lib");
  EXPECT_EQ(library.line, 2);
  EXPECT_EQ(library.file, fixtures + "small.lib");

  const Attribute* define = library.attribute("define");
  ASSERT_NE(define, nullptr);
  EXPECT_TRUE(define->complex);
  EXPECT_EQ(define->values, (std::vector<std::string>{"cell_kind", "cell", "string"}));
  EXPECT_EQ(define->line, 7);

  const Attribute* load = library.attribute("capacitive_load_unit");
  EXPECT_EQ(load->values, (std::vector<std::string>{"1", "pf"}));
  EXPECT_FALSE(load->quoted);

  const Group* cell = library.child("cell", "inv_1");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->line, 15);
  EXPECT_EQ(cell->simple("cell_kind"), "inverter");
  EXPECT_EQ(cell->child("pin", "Y")->simple("function"), "!A");
  EXPECT_EQ(cell->child("pin", "A")->simple("direction"), "input");

  const Group* cellRise = cell->child("pin", "Y")->child("timing")->child("cell_rise");
  const Attribute* values = cellRise->attribute("values");
  EXPECT_EQ(values->values, (std::vector<std::string>{"1, 2, 4", "3, 5, 9", "7, 11, 20"}));
  EXPECT_EQ(values->line, 28);

  const Group* statetable = library.child("cell", "latch_1")->child("statetable");
  EXPECT_EQ(statetable->names, (std::vector<std::string>{"D EN", "IQ"}));
  EXPECT_EQ(library.child("cell", "latch_1")->child("ff")->line, 45);
}

TEST(LibertyReader, NumberRefusesGarbledValue) {
  Group library = readLibertyText("library (nokit) {\n  area : 1.5;\n  slope : 1.5x;\n}\n", "inline.lib");
  EXPECT_DOUBLE_EQ(library.number("area"), 1.5);
  EXPECT_THROW(library.number("slope"), LibertyError);
  EXPECT_THROW(library.require("height"), LibertyError);
}

// The kit

TEST(LibertyReader, ReadsKitTypicalLibrary) {
  const std::string path = kitTypical();
  ASSERT_FALSE(path.empty()) << "PDK_ROOT is not set";

  Group library = readLibertyFile(path);
  EXPECT_EQ(library.name(), "sg13g2_stdcell_typ_1p20V_25C");

  const Group* cell = library.child("cell", "sg13g2_dfrbp_1");
  ASSERT_NE(cell, nullptr);
  for (const char* pin : {"CLK", "D", "RESET_B", "Q", "Q_N"})
    EXPECT_NE(cell->child("pin", pin), nullptr) << pin;

  const Group* cellRise = cell->child("pin", "Q")->child("timing")->child("cell_rise");
  Table table = readTable(*cellRise, library.child("lu_table_template", cellRise->name()));
  EXPECT_EQ(table.index1.size(), 7u);
  EXPECT_EQ(table.index2.size(), 7u);
  EXPECT_DOUBLE_EQ(table.at(0, 0), 0.189861);
  EXPECT_DOUBLE_EQ(table.at(6, 6), 1.35755);
}

TEST(LibertyReader, KitTypicalLibraryRoundTrips) {
  const std::string path = kitTypical();
  ASSERT_FALSE(path.empty()) << "PDK_ROOT is not set";

  Group library = readLibertyFile(path);
  expectSameTree(library, readLibertyText(toLibertyText(library)));
}

// Writer

TEST(LibertyWriter, RoundTripKeepsTree) {
  Group library = readLibertyFile(fixtures + "small.lib");
  std::string text = toLibertyText(library);
  Group again = readLibertyText(text, "written.lib");
  expectSameTree(library, again);
  EXPECT_EQ(toLibertyText(again), text);
}

TEST(LibertyWriter, WritesKitLayout) {
  Group library = readLibertyText("library (nokit) {\n  direction : input;\n  function : \"!A\";\n"
                                  "  capacitive_load_unit (1,pf);\n  values (\"1, 2\", \"3, 4\");\n}\n");
  EXPECT_EQ(toLibertyText(library),
            "library (nokit) {\n"
            "  direction : input;\n"
            "  function : \"!A\";\n"
            "  capacitive_load_unit (1, pf);\n"
            "  values ( \\\n"
            "    \"1, 2\", \\\n"
            "    \"3, 4\" \\\n"
            "  );\n"
            "}\n");
}

TEST(LibertyWriter, FormatNumberIsShort) {
  EXPECT_EQ(formatNumber(0.0186), "0.0186");
  EXPECT_EQ(formatNumber(1.263), "1.263");
  EXPECT_EQ(formatNumber(2.5074e-05), "2.5074e-05");
  EXPECT_EQ(formatNumber(0.1 + 0.2), "0.3");
  EXPECT_EQ(formatNumber(20.0), "20");
  EXPECT_EQ(formatNumber(0.1234567), "0.123457");
  EXPECT_EQ(formatNumber(-0.0), "0");
}
