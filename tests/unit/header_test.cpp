#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "liberty/header.h"

using namespace ubtau::liberty;

namespace {

Group kitTypical() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw std::runtime_error("PDK_ROOT is not set");
  return readLibertyFile(std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
}

const std::string smallHeader =
    "library (nokit) {\n"
    "  time_unit : \"1ns\";\n"
    "  voltage_unit : \"1V\";\n"
    "  current_unit : \"1uA\";\n"
    "  leakage_power_unit : \"1pW\";\n"
    "  pulling_resistance_unit : \"1kohm\";\n"
    "  capacitive_load_unit (1,pf);\n"
    "  input_threshold_pct_rise : 50;\n"
    "  input_threshold_pct_fall : 50;\n"
    "  output_threshold_pct_rise : 50;\n"
    "  output_threshold_pct_fall : 50;\n"
    "  slew_lower_threshold_pct_rise : 20;\n"
    "  slew_lower_threshold_pct_fall : 20;\n"
    "  slew_upper_threshold_pct_rise : 80;\n"
    "  slew_upper_threshold_pct_fall : 80;\n"
    "  nom_voltage : 1.2;\n"
    "  nom_temperature : 25;\n"
    "  nom_process : 1;\n"
    "}\n";

// Line of the refusal after replacing one line of the small header, or -1
int refusedLine(const std::string& from, const std::string& to) {
  std::string text = smallHeader;
  text.replace(text.find(from), from.size(), to);
  try {
    readHeader(readLibertyText(text, "inline.lib"));
  } catch (const LibertyError& error) {
    EXPECT_EQ(error.file(), "inline.lib");
    return error.line();
  }
  return -1;
}

void expectSameHeader(const Header& a, const Header& b) {
  EXPECT_EQ(a.libraryName, b.libraryName);
  EXPECT_EQ(a.units.time, b.units.time);
  EXPECT_EQ(a.units.capacitance, b.units.capacitance);
  EXPECT_EQ(a.units.voltage, b.units.voltage);
  EXPECT_EQ(a.units.current, b.units.current);
  EXPECT_EQ(a.units.leakagePower, b.units.leakagePower);
  EXPECT_EQ(a.units.resistance, b.units.resistance);
  EXPECT_EQ(a.thresholds.inputRise, b.thresholds.inputRise);
  EXPECT_EQ(a.thresholds.inputFall, b.thresholds.inputFall);
  EXPECT_EQ(a.thresholds.outputRise, b.thresholds.outputRise);
  EXPECT_EQ(a.thresholds.outputFall, b.thresholds.outputFall);
  EXPECT_EQ(a.thresholds.slewLowerRise, b.thresholds.slewLowerRise);
  EXPECT_EQ(a.thresholds.slewLowerFall, b.thresholds.slewLowerFall);
  EXPECT_EQ(a.thresholds.slewUpperRise, b.thresholds.slewUpperRise);
  EXPECT_EQ(a.thresholds.slewUpperFall, b.thresholds.slewUpperFall);
  EXPECT_EQ(a.thresholds.slewDerate, b.thresholds.slewDerate);
  EXPECT_EQ(a.nominalVoltage, b.nominalVoltage);
  EXPECT_EQ(a.nominalTemperature, b.nominalTemperature);
  EXPECT_EQ(a.nominalProcess, b.nominalProcess);
}

}  // namespace

TEST(Header, KitTypicalUnitsAndThresholds) {
  Header header = readHeader(kitTypical());
  EXPECT_EQ(header.libraryName, "sg13g2_stdcell_typ_1p20V_25C");

  EXPECT_DOUBLE_EQ(header.units.time, 1e-9);
  EXPECT_DOUBLE_EQ(header.units.capacitance, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.voltage, 1.0);
  EXPECT_DOUBLE_EQ(header.units.current, 1e-6);
  EXPECT_DOUBLE_EQ(header.units.leakagePower, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.resistance, 1e3);

  EXPECT_DOUBLE_EQ(header.thresholds.inputRise, 0.5);
  EXPECT_DOUBLE_EQ(header.thresholds.inputFall, 0.5);
  EXPECT_DOUBLE_EQ(header.thresholds.outputRise, 0.5);
  EXPECT_DOUBLE_EQ(header.thresholds.outputFall, 0.5);
  EXPECT_DOUBLE_EQ(header.thresholds.slewLowerRise, 0.2);
  EXPECT_DOUBLE_EQ(header.thresholds.slewLowerFall, 0.2);
  EXPECT_DOUBLE_EQ(header.thresholds.slewUpperRise, 0.8);
  EXPECT_DOUBLE_EQ(header.thresholds.slewUpperFall, 0.8);
  EXPECT_DOUBLE_EQ(header.thresholds.slewDerate, 1.0);

  EXPECT_DOUBLE_EQ(header.nominalVoltage, 1.2);
  EXPECT_DOUBLE_EQ(header.nominalTemperature, 25);
  EXPECT_DOUBLE_EQ(header.nominalProcess, 1);
}

TEST(Header, WrittenHeaderReadsBackEqual) {
  Group library = kitTypical();
  library.groups.clear();
  Header written = readHeader(readLibertyText(toLibertyText(library), "written.lib"));
  expectSameHeader(readHeader(kitTypical()), written);
}

TEST(Header, SlewDerateDefaultsToOne) {
  Header header = readHeader(readLibertyText(smallHeader));
  EXPECT_EQ(header.thresholds.slewDerate, 1.0);
  EXPECT_EQ(refusedLine("}\n", "  slew_derate_from_library : 0.5;\n}\n"), -1);
}

TEST(Header, MissingTimeUnitGivesLibraryLine) {
  EXPECT_EQ(refusedLine("  time_unit : \"1ns\";\n", ""), 1);
  EXPECT_EQ(refusedLine("  nom_process : 1;\n", ""), 1);
  EXPECT_EQ(refusedLine("  slew_upper_threshold_pct_fall : 80;\n", ""), 1);
}

TEST(Header, GarbledUnitOrThresholdGivesItsLine) {
  EXPECT_EQ(refusedLine("(1,pf)", "(1,zz)"), 7);
  EXPECT_EQ(refusedLine("\"1ns\"", "\"ns\""), 2);
  EXPECT_EQ(refusedLine("\"1kohm\"", "\"1kV\""), 6);
  EXPECT_EQ(refusedLine("rise : 50", "rise : fifty"), 8);
  EXPECT_EQ(refusedLine("rise : 80", "rise : 180"), 14);
}

TEST(Header, ParseUnit) {
  EXPECT_DOUBLE_EQ(parseUnit("1ns", "s", "inline.lib", 1), 1e-9);
  EXPECT_DOUBLE_EQ(parseUnit("10ps", "s", "inline.lib", 1), 1e-11);
  EXPECT_DOUBLE_EQ(parseUnit("1pW", "W", "inline.lib", 1), 1e-12);
  EXPECT_DOUBLE_EQ(parseUnit("1kohm", "ohm", "inline.lib", 1), 1e3);
  EXPECT_DOUBLE_EQ(parseUnit("(1,pf)", "F", "inline.lib", 1), 1e-12);
  EXPECT_DOUBLE_EQ(parseUnit("1,ff", "F", "inline.lib", 1), 1e-15);
  EXPECT_DOUBLE_EQ(parseUnit("1uA", "A", "inline.lib", 1), 1e-6);
  EXPECT_DOUBLE_EQ(parseUnit("1mV", "V", "inline.lib", 1), 1e-3);
  EXPECT_DOUBLE_EQ(parseUnit("1V", "V", "inline.lib", 1), 1.0);
  EXPECT_DOUBLE_EQ(parseUnit("1Mohm", "ohm", "inline.lib", 1), 1e6);
  EXPECT_THROW(parseUnit("1zs", "s", "inline.lib", 1), LibertyError);
  EXPECT_THROW(parseUnit("(1,zz)", "F", "inline.lib", 1), LibertyError);
  EXPECT_THROW(parseUnit("0ns", "s", "inline.lib", 1), LibertyError);
  EXPECT_THROW(parseUnit("1", "s", "inline.lib", 1), LibertyError);
}
