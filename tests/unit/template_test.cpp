#include <gtest/gtest.h>

#include <set>
#include <sstream>
#include <string>
#include <tuple>

#include "charact/characterizer.h"
#include "liberty/liberty.h"
#include "spice/kit.h"

using namespace ubtau;

namespace {

// The names of a cell that our template must share with the kit's Liberty:
// pins with their direction and function, the ff group, and the arcs
struct CellNames {
  std::set<std::tuple<std::string, std::string, std::string>> pins;  // pin, direction, function
  std::set<std::tuple<std::string, std::string, std::string>> arcs;  // pin, related pin, timing type
  std::set<std::tuple<std::string, std::string>> senses;             // pin and related pin, sense
  std::set<std::tuple<std::string, std::string>> flipFlop;           // attribute, value

  bool operator==(const CellNames& other) const {
    return pins == other.pins && arcs == other.arcs && senses == other.senses && flipFlop == other.flipFlop;
  }
};

CellNames namesOf(const liberty::Group& cell) {
  CellNames names;
  for (const auto* pin : cell.children("pin")) {
    names.pins.insert({pin->name(), pin->require("direction"), pin->simple("function").value_or("")});
    for (const auto* timing : pin->children("timing")) {
      auto related = timing->require("related_pin");
      names.arcs.insert({pin->name(), related, timing->require("timing_type")});
      if (auto sense = timing->simple("timing_sense"))
        names.senses.insert({pin->name() + " from " + related + " " + timing->require("timing_type"), *sense});
    }
  }
  for (const auto* flipFlop : cell.children("ff")) {
    std::string variables;
    for (const auto& name : flipFlop->names)
      variables += name + " ";
    names.flipFlop.insert({"variables", variables});
    for (const auto& attribute : flipFlop->attributes)
      names.flipFlop.insert({attribute.name, attribute.values.front()});
  }
  return names;
}

std::string describe(const CellNames& names) {
  std::ostringstream text;
  for (const auto& [pin, direction, function] : names.pins)
    text << "pin " << pin << " " << direction << " '" << function << "'\n";
  for (const auto& [pin, related, type] : names.arcs)
    text << "arc " << related << " -> " << pin << " " << type << "\n";
  for (const auto& [arc, sense] : names.senses)
    text << "sense " << arc << " " << sense << "\n";
  for (const auto& [name, value] : names.flipFlop)
    text << "ff " << name << " '" << value << "'\n";
  return text.str();
}

class Template : public ::testing::TestWithParam<std::string> {};

}  // namespace

// Names only: no value of the kit's Liberty is read
TEST_P(Template, MatchesTheKitsCell) {
  const auto cellName = GetParam();
  auto templates = liberty::readLibertyFile(std::string(UBTAU_SOURCE_DIR) + "/cells/" + cellName + ".lib");
  const auto* ours = templates.child("cell", cellName);
  ASSERT_NE(ours, nullptr);

  auto kit = spice::locateKitFromEnvironment();
  auto kitLibrary = liberty::readLibertyFile(kit.liberty(spice::findCorner("tt")));
  const auto* shipped = kitLibrary.child("cell", cellName);
  ASSERT_NE(shipped, nullptr);

  auto expected = namesOf(*shipped), found = namesOf(*ours);
  EXPECT_FALSE(expected.arcs.empty());
  EXPECT_TRUE(found == expected) << "ours:\n" << describe(found) << "kit's:\n" << describe(expected);
}

INSTANTIATE_TEST_SUITE_P(FlipFlops, Template, ::testing::Values("sg13g2_dfrbp_1", "sg13g2_dfrbp_2"));

// The comparison tells a changed name: one arc's type swapped in a copy
TEST(Template, ChangedArcIsSeen) {
  auto templates = liberty::readLibertyFile(std::string(UBTAU_SOURCE_DIR) + "/cells/sg13g2_dfrbp_2.lib");
  auto* cell = templates.child("cell", "sg13g2_dfrbp_2");
  ASSERT_NE(cell, nullptr);
  auto before = namesOf(*cell);
  for (auto& pin : cell->groups)
    if (pin.type == "pin" && pin.name() == "Q_N")
      for (auto& timing : pin.groups)
        if (timing.type == "timing" && timing.simple("timing_type") == "preset")
          timing.setSimple("timing_type", "clear");
  EXPECT_FALSE(namesOf(*cell) == before);
}

TEST(Template, WrongKitIsRefused) {
  charact::CharacterizeOptions options;
  options.cell = "sg13g2_dfrbp_2";
  options.corner = "tt";
  options.projectRoot = UBTAU_SOURCE_DIR;
  options.kitName = "nokit";
  options.runFolder = ::testing::TempDir() + "ubtau_template_nokit";
  std::ostringstream progress;
  try {
    charact::Characterizer characterizer(options, progress);
    FAIL() << "nokit was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos) << error.what();
  }
}
