#include <algorithm>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "cases/cases.h"
#include "liberty/liberty.h"
#include "spef/spef_reader.h"
#include "spef/spef_writer.h"

using namespace ubtau;

namespace {

const std::string root = UBTAU_SOURCE_DIR;
const std::string casesFolder = root + "/tests/cases";
const std::string driverLiberty = root + "/lib/tt/sg13g2_dfrbp_1.lib";

std::string fileText(const std::string& path) {
  std::ifstream file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

bool exists(const std::string& path) { return std::ifstream(path).good(); }

std::string temporaryFile(const std::string& text) {
  char name[] = "/tmp/ubtau-manifest-XXXXXX";
  int descriptor = mkstemp(name);
  FILE* file = fdopen(descriptor, "w");
  std::fputs(text.c_str(), file);
  std::fclose(file);
  return name;
}

const char* const header =
    "name,set,topology,nodes,sinks,seed,c_unit,r_unit,name_map,wire_ff,total_load_ff,limit_ff,in_range,spef,deck,"
    "verilog\n";

}  // namespace

// Manifests against the checkout

TEST(Manifest, EveryFileIsInTheCheckout) {
  for (const std::string& folder : {casesFolder, casesFolder + "/unseen"})
    for (const auto& row : cases::readManifest(folder + "/manifest.csv")) {
      EXPECT_TRUE(exists(folder + "/" + row.spef)) << folder << "/" << row.spef << " is missing";
      EXPECT_TRUE(exists(folder + "/" + row.deck)) << folder << "/" << row.deck << " is missing";
      EXPECT_TRUE(exists(folder + "/" + row.verilog)) << folder << "/" << row.verilog << " is missing";
    }
}

TEST(Manifest, CoversTopologiesAndSizes) {
  auto rows = cases::readManifest(casesFolder + "/manifest.csv");
  auto unseen = cases::readManifest(casesFolder + "/unseen/manifest.csv");
  EXPECT_GE(rows.size(), 48u);
  EXPECT_GE(unseen.size(), 18u);
  for (const auto* set : {&rows, &unseen})
    for (const char* topology : {"chain", "star", "unbalanced"})
      for (int nodes : {5, 10, 20, 50, 100, 200})
        EXPECT_TRUE(std::any_of(set->begin(), set->end(), [&](const cases::ManifestRow& row) {
          return row.topology == topology && row.nodes == nodes;
        })) << topology << " " << nodes;
}

TEST(Manifest, SeedsAreOneANetAndTheUnseenRangeIsApart) {
  std::set<std::uint64_t> development, unseen;
  for (const auto& row : cases::readManifest(casesFolder + "/manifest.csv"))
    EXPECT_TRUE(development.insert(row.seed).second) << row.name;
  for (const auto& row : cases::readManifest(casesFolder + "/unseen/manifest.csv"))
    EXPECT_TRUE(unseen.insert(row.seed).second) << row.name;
  EXPECT_LT(*development.rbegin(), *unseen.begin());
}

// The load limit is 0.8 of the driver's last load index; only named edge
// cases go past it
TEST(Manifest, LoadsStayWithinTheDriversTable) {
  double limit = 0.8 * cases::largestLoadIndex(driverLiberty, cases::driverCell, cases::driverPin);
  EXPECT_NEAR(limit, 240e-15, 1e-20);
  for (const std::string& folder : {casesFolder, casesFolder + "/unseen"})
    for (const auto& row : cases::readManifest(folder + "/manifest.csv")) {
      auto tree = spef::readNet(folder + "/" + row.spef);
      double total = tree.totalCapacitance() + cases::sinkAllowance * row.sinks;
      EXPECT_NEAR(row.totalLoadFemtofarad, total * 1e15, 1e-5) << row.name;
      EXPECT_NEAR(row.limitFemtofarad, limit * 1e15, 1e-9) << row.name;
      bool edge = row.name.find("_over") != std::string::npos;
      EXPECT_EQ(row.inRange, !edge) << row.name;
      if (edge)
        EXPECT_GT(total, limit) << row.name;
      else
        EXPECT_LE(total, limit) << row.name;
    }
}

// Every sink cell has a written Liberty with that input pin
TEST(Manifest, SinkCellsAreInTheLiberty) {
  auto library = liberty::readLibertyFile(driverLiberty);
  for (const std::string& folder : {casesFolder, casesFolder + "/unseen"})
    for (const auto& row : cases::readManifest(folder + "/manifest.csv")) {
      auto tree = spef::readNet(folder + "/" + row.spef);
      int sinks = 0;
      for (const auto& pin : tree.pins) {
        const auto* cell = library.child("cell", pin.cell);
        ASSERT_NE(cell, nullptr) << row.name << ": " << pin.name << " on " << pin.cell;
        std::string pinName = pin.name.substr(pin.name.find(':') + 1);
        EXPECT_NE(cell->child("pin", pinName), nullptr) << row.name << ": " << pin.name;
        sinks += pin.driver ? 0 : 1;
      }
      EXPECT_EQ(sinks, row.sinks) << row.name;
      EXPECT_EQ(tree.size(), row.nodes) << row.name;
    }
}

TEST(Manifest, UnitsMatchTheSpefHeader) {
  for (const auto& row : cases::readManifest(casesFolder + "/manifest.csv")) {
    std::string text = fileText(casesFolder + "/" + row.spef);
    EXPECT_NE(text.find("*C_UNIT 1 " + row.capUnit + "\n"), std::string::npos) << row.name;
    EXPECT_NE(text.find("*R_UNIT 1 " + row.resUnit + "\n"), std::string::npos) << row.name;
    EXPECT_EQ(text.find("*NAME_MAP") != std::string::npos, row.nameMap) << row.name;
  }
}

// The cases are written by "ubtau cases"; the same seeds give the same bytes
TEST(Generator, ReproducesEveryCommittedFile) {
  double limit = 0.8 * cases::largestLoadIndex(driverLiberty, cases::driverCell, cases::driverPin);
  auto development = cases::developmentCases();
  auto unseen = cases::unseenCases();
  for (const auto& [folder, specs] : {std::pair{casesFolder, development}, std::pair{casesFolder + "/unseen", unseen}}) {
    std::vector<cases::ManifestRow> rows;
    for (const auto& spec : specs) {
      auto net = cases::generateNet(spec, limit);
      std::ostringstream deck;
      cases::writeTruthDeck(deck, net, cases::generatedBy);
      EXPECT_EQ(deck.str(), fileText(folder + "/" + spec.name + ".sp")) << spec.name;
      rows.push_back(cases::manifestRow(net));

      std::ostringstream verilog;
      cases::writeVerilog(verilog, net, cases::generatedBy);
      EXPECT_EQ(verilog.str(), fileText(folder + "/" + spec.name + ".v")) << spec.name;

      std::ostringstream text;
      spef::writeSpef(text, {net.tree}, cases::spefStyle(spec));
      EXPECT_EQ(text.str(), fileText(folder + "/" + spec.name + ".spef")) << spec.name;
    }
    std::ostringstream manifest;
    cases::writeManifest(manifest, rows, cases::generatedBy);
    EXPECT_EQ(manifest.str(), fileText(folder + "/manifest.csv")) << folder;
  }
}

// The truth deck holds the generator's values, not the reader's
TEST(Generator, TruthDeckAndSpefDescribeTheSameWire) {
  double limit = 240e-15;
  auto spec = cases::developmentCases()[20];
  auto net = cases::generateNet(spec, limit);
  auto tree = spef::readNet(casesFolder + "/" + spec.name + ".spef");
  ASSERT_EQ(tree.size(), net.tree.size());
  for (int i = 0; i < tree.size(); ++i) {
    int j = net.tree.find(tree.name[i]);
    ASSERT_GE(j, 0) << tree.name[i];
    EXPECT_NEAR(tree.capacitance[i], net.tree.capacitance[j], 1e-9 * net.tree.capacitance[j]);
    if (i > 0) {
      EXPECT_EQ(tree.name[tree.parent[i]], net.tree.name[net.tree.parent[j]]);
      EXPECT_NEAR(tree.resistance[i], net.tree.resistance[j], 1e-9 * net.tree.resistance[j]);
    }
  }
}

TEST(Generator, DrawsDoNotDependOnTheLibrary) {
  cases::Draw draw(1001);
  // first draws of std::mt19937_64 seeded with 1001, as 53-bit fractions
  std::mt19937_64 engine(1001);
  double expected = static_cast<double>(engine() >> 11) * 0x1.0p-53;
  EXPECT_DOUBLE_EQ(draw.uniform(0.0, 1.0), expected);
  EXPECT_EQ(draw.integer(3, 3), 3);
}

TEST(Generator, RefusesSizesOutsideTheRange) {
  cases::CaseSpec spec;
  spec.name = "chain_4";
  spec.nodes = 4;
  EXPECT_THROW(cases::generateNet(spec, 240e-15), std::invalid_argument);
  spec.nodes = 201;
  EXPECT_THROW(cases::generateNet(spec, 240e-15), std::invalid_argument);
}

TEST(Generator, ScalesJustPastTheLimit) {
  cases::CaseSpec spec;
  spec.name = "chain_50";
  spec.nodes = 50;
  spec.seed = 7;
  double natural = cases::generateNet(spec, 1.0).totalLoad;
  auto net = cases::generateNet(spec, natural * 0.999);
  EXPECT_LE(net.totalLoad, natural * 0.999);
  EXPECT_GT(net.totalLoad, natural * 0.998);
  auto untouched = cases::generateNet(spec, natural * 1.001);
  EXPECT_DOUBLE_EQ(untouched.totalLoad, natural);
}

// Manifest reader refusals

TEST(ManifestReader, RefusesAMissingFile) {
  EXPECT_THROW(cases::readManifest("/tmp/nokit/manifest.csv"), rctree::InputError);
}

TEST(ManifestReader, RefusesAWrongHeader) {
  auto path = temporaryFile("name,set\nchain_5_a,cases\n");
  EXPECT_THROW(cases::readManifest(path), rctree::InputError);
}

TEST(ManifestReader, RefusesAGarbledRowAtItsLine) {
  auto path = temporaryFile(std::string("# comment\n") + header +
                            "chain_5_a,cases,chain,5x,1,1001,FF,OHM,no,1,2,240,yes,a.spef,a.sp,a.v\n");
  try {
    cases::readManifest(path);
    FAIL() << "garbled node count accepted";
  } catch (const rctree::InputError& error) {
    EXPECT_EQ(error.line(), 3);
  }
  auto shortRow = temporaryFile(std::string(header) + "chain_5_a,cases,chain,5\n");
  EXPECT_THROW(cases::readManifest(shortRow), rctree::InputError);
  auto noNetlist = temporaryFile(std::string(header) +
                                 "chain_5_a,cases,chain,5,1,1001,FF,OHM,no,1,2,240,yes,a.spef,a.sp,\n");
  EXPECT_THROW(cases::readManifest(noNetlist), rctree::InputError);
  EXPECT_THROW(cases::readManifest(shortRow), rctree::InputError);
  auto badTopology = temporaryFile(std::string(header) +
                                   "chain_5_a,cases,ring,5,1,1001,FF,OHM,no,1,2,240,yes,a.spef,a.sp,a.v\n");
  EXPECT_THROW(cases::readManifest(badTopology), rctree::InputError);
}

TEST(ManifestReader, ReadsAGoodRow) {
  auto path = temporaryFile(std::string(header) +
                            "chain_5_a,cases,chain,5,1,1001,FF,OHM,no,1.5,6.5,240.000,yes,a.spef,a.sp,a.v\n");
  auto rows = cases::readManifest(path);
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].nodes, 5);
  EXPECT_DOUBLE_EQ(rows[0].totalLoadFemtofarad, 6.5);
}
