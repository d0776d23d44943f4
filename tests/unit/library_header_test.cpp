#include <gtest/gtest.h>

#include <sstream>

#include "charact/characterizer.h"
#include "spice/kit.h"
#include "liberty/header.h"

using namespace ubtau;

namespace {

void expectSameHeader(const liberty::Header& kit, const liberty::Header& ours) {
  EXPECT_DOUBLE_EQ(kit.units.time, ours.units.time);
  EXPECT_DOUBLE_EQ(kit.units.capacitance, ours.units.capacitance);
  EXPECT_DOUBLE_EQ(kit.units.voltage, ours.units.voltage);
  EXPECT_DOUBLE_EQ(kit.units.current, ours.units.current);
  EXPECT_DOUBLE_EQ(kit.units.leakagePower, ours.units.leakagePower);
  EXPECT_DOUBLE_EQ(kit.units.resistance, ours.units.resistance);
  EXPECT_DOUBLE_EQ(kit.thresholds.inputRise, ours.thresholds.inputRise);
  EXPECT_DOUBLE_EQ(kit.thresholds.inputFall, ours.thresholds.inputFall);
  EXPECT_DOUBLE_EQ(kit.thresholds.outputRise, ours.thresholds.outputRise);
  EXPECT_DOUBLE_EQ(kit.thresholds.outputFall, ours.thresholds.outputFall);
  EXPECT_DOUBLE_EQ(kit.thresholds.slewLowerRise, ours.thresholds.slewLowerRise);
  EXPECT_DOUBLE_EQ(kit.thresholds.slewUpperFall, ours.thresholds.slewUpperFall);
  EXPECT_DOUBLE_EQ(kit.thresholds.slewDerate, ours.thresholds.slewDerate);
  EXPECT_DOUBLE_EQ(kit.nominalVoltage, ours.nominalVoltage);
  EXPECT_DOUBLE_EQ(kit.nominalTemperature, ours.nominalTemperature);
}

}  // namespace

// The header written around a cell, read back, equals the kit's at every corner
TEST(LibraryHeader, WrittenAsTheKitShipsIt) {
  auto kit = spice::locateKitFromEnvironment();
  auto templates = liberty::readLibertyFile(std::string(UBTAU_SOURCE_DIR) + "/cells/sg13g2_dfrbp_1.lib");
  for (const auto& corner : spice::corners()) {
    auto kitLibrary = liberty::readLibertyFile(kit.liberty(corner));
    auto written = charact::libraryFor(kitLibrary, templates, *templates.child("cell", "sg13g2_dfrbp_1"));
    auto reread = liberty::readLibertyText(liberty::toLibertyText(written), "written");
    expectSameHeader(liberty::readHeader(kitLibrary), liberty::readHeader(reread));
    EXPECT_EQ(reread.name().find("ubtau_sg13g2_dfrbp_1_"), 0u) << reread.name();
    EXPECT_NE(reread.child("operating_conditions"), nullptr);
    EXPECT_EQ(reread.children("cell").size(), 1u);
  }
}

// The committed libraries carry the header of their corner
TEST(LibraryHeader, CommittedLibrariesMatchTheKit) {
  auto kit = spice::locateKitFromEnvironment();
  for (const auto& corner : spice::corners()) {
    auto path = std::string(UBTAU_SOURCE_DIR) + "/lib/" + corner.name + "/sg13g2_dfrbp_1.lib";
    auto ours = liberty::readLibertyFile(path);
    expectSameHeader(liberty::readHeader(liberty::readLibertyFile(kit.liberty(corner))), liberty::readHeader(ours));
    const auto* conditions = ours.child("operating_conditions");
    ASSERT_NE(conditions, nullptr) << path;
    EXPECT_DOUBLE_EQ(conditions->number("voltage"), corner.vdd) << path;
    EXPECT_DOUBLE_EQ(conditions->number("temperature"), corner.temperature) << path;
  }
}
