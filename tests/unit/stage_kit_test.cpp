#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/ngspice.h"
#include "charact/stage_characterizer.h"
#include "stage/stage_model.h"

using namespace ubtau;

namespace {

std::string committed(const std::string& corner) {
  return std::string(UBTAU_SOURCE_DIR) + "/lib/" + corner + "/sg13g2_dfrbp_1.stage";
}

// i(vpin) of the stage's two devices at one operating point, in A
double operatingPoint(const stage::OutputStage& stage, const spice::Corner& corner, double gate, double pin) {
  auto kit = spice::locateKitFromEnvironment();
  auto folder = std::filesystem::temp_directory_path() / ("ubtau_stage_op_" + std::to_string(getpid()));
  spice::NgspiceSession session(folder.string(), kit.spiceInit, kit.name);
  std::ofstream deck(folder / "op.sp");
  deck << "* ubtau stage operating point\n.lib " << kit.modelLibrary << " " << corner.modelSection << "\n.temp "
       << corner.temperature << "\nvdd_stage vdd_stage 0 " << corner.vdd << "\nvgate gate 0 " << gate
       << "\nvpin pin 0 " << pin << "\n"
       << charact::stageDevices(stage) << "\n.end\n";
  deck.close();
  spice::checkSimulatorOutput(session.run({"source op.sp"}), "op.sp");
  auto output = session.run({"op", "print i(vpin)"});
  spice::checkSimulatorOutput(output, "op.sp");
  auto values = spice::Measurements::parse(output, {"i(vpin)"}, "op.sp");
  std::filesystem::remove_all(folder);
  return values["i(vpin)"];
}

// The imaginary part of i(vpin) over omega with an AC source on the pin or
// on the gate, the other node held: -dQ/dVpin or dQ/dVgate of the pin's charge
double acCapacitance(const stage::OutputStage& stage, const spice::Corner& corner, double gate, double pin,
                     bool drivePin) {
  auto kit = spice::locateKitFromEnvironment();
  auto folder = std::filesystem::temp_directory_path() / ("ubtau_stage_ac_" + std::to_string(getpid()));
  spice::NgspiceSession session(folder.string(), kit.spiceInit, kit.name);
  std::ofstream deck(folder / "ac.sp");
  deck << "* ubtau stage capacitance by ac\n.lib " << kit.modelLibrary << " " << corner.modelSection << "\n.temp "
       << corner.temperature << "\nvdd_stage vdd_stage 0 " << corner.vdd << "\nvgate gate 0 dc " << gate << " ac "
       << (drivePin ? 0 : 1) << "\nvpin pin 0 dc " << pin << " ac " << (drivePin ? 1 : 0) << "\n"
       << charact::stageDevices(stage) << "\n.end\n";
  deck.close();
  spice::checkSimulatorOutput(session.run({"source ac.sp"}), "ac.sp");
  auto output = session.run({"ac lin 1 1e9 1e9", "let current = imag(i(vpin))", "print current"});
  spice::checkSimulatorOutput(output, "ac.sp");
  auto values = spice::Measurements::parse(output, {"current"}, "ac.sp");
  std::filesystem::remove_all(folder);
  double omega = 2 * M_PI * 1e9;
  return drivePin ? -values["current"] / omega : values["current"] / omega;
}

}  // namespace

// The second simulation of the capacitance tables: ngspice's small-signal
// analysis at one knot off the diagonal. The pin's whole capacitance is the
// two tables' sum, and the gate to pin one alone, so a swap or a factor of 2
// shows.
TEST(CapacitanceTable, MatchesAnAcAnalysis) {
  auto file = stage::readStageFile(committed("tt"), "sg13g2_dfrbp_1", "tt");
  const auto& model = file.output("Q_N");
  const auto& table = model.gateDrainCapacitance;
  ASSERT_FALSE(table.constant());
  double gate = table.gateVoltages.at(5), pin = table.pinVoltages.at(11);
  auto corner = spice::findCorner("tt");
  double whole = acCapacitance(model.stage, corner, gate, pin, true);
  double gateDrain = acCapacitance(model.stage, corner, gate, pin, false);
  EXPECT_NEAR(model.drainCapacitance.at(gate, pin) + table.at(gate, pin), whole, 0.01 * whole);
  EXPECT_NEAR(table.at(gate, pin), gateDrain, 0.01 * gateDrain);
  std::printf("at %.2f V gate, %.2f V pin: %.5g fF and %.5g fF from the tables, %.5g fF and %.5g fF by ac\n", gate,
              pin, 1e15 * (model.drainCapacitance.at(gate, pin) + table.at(gate, pin)), 1e15 * table.at(gate, pin),
              1e15 * whole, 1e15 * gateDrain);
}

// The second simulation of the current table: a grid point and a cell's
// centre against ngspice's own operating point of the same devices. The
// point is off the diagonal, so swapped axes or a flipped sign show.
TEST(CurrentTable, MatchesAnOperatingPoint) {
  auto file = stage::readStageFile(committed("tt"), "sg13g2_dfrbp_1", "tt");
  const auto& model = file.output("Q");
  const auto& table = model.current;
  double gate = table.gateVoltages.at(8), pin = table.pinVoltages.at(22);
  double direct = operatingPoint(model.stage, spice::findCorner("tt"), gate, pin);
  EXPECT_NEAR(table.at(gate, pin), direct, 1e-3 * std::fabs(direct));
  EXPECT_GT(std::fabs(table.at(pin, gate) - direct), 0.1 * std::fabs(direct));

  double largest = 0;
  for (double value : table.values)
    largest = std::max(largest, std::fabs(value));
  double centreGate = (table.gateVoltages[12] + table.gateVoltages[13]) / 2;
  double centrePin = (table.pinVoltages[3] + table.pinVoltages[4]) / 2;
  double centre = operatingPoint(model.stage, spice::findCorner("tt"), centreGate, centrePin);
  EXPECT_LE(std::fabs(table.at(centreGate, centrePin) - centre), model.gridError * largest * (1 + 1e-6));
}

// A lightly loaded pin overshoots to 1.392 V at ff
TEST(CurrentTable, HoldsTheOvershootAtFf) {
  auto file = stage::readStageFile(committed("ff"), "sg13g2_dfrbp_1", "ff");
  for (const auto& model : file.outputs) {
    const auto& table = model.current;
    EXPECT_NO_THROW(table.at(0.0, 1.39));
    EXPECT_NO_THROW(table.at(1.39, -0.14));
    EXPECT_THROW(table.at(0.0, 1.32 + 0.15 + 1e-6), stage::StageError);
    EXPECT_THROW(table.at(-0.15 - 1e-6, 0.6), stage::StageError);
    EXPECT_LE(model.gridError, 0.005);
  }
}

// Every arc holds one side state or more, each a whole grid of its own. A
// clock arc runs in one state; the clear and preset states follow the
// template's order (the clock low, then high, and D ascending).
TEST(StageFile, CommittedCornersCarryEveryArc) {
  const std::vector<std::string> order{"CLK=0,D=0", "CLK=0,D=1", "CLK=1,D=0", "CLK=1,D=1"};
  const std::vector<std::array<std::string, 3>> arcs{{"CLK", "Q", "rise"},     {"CLK", "Q", "fall"},
                                                     {"CLK", "Q_N", "rise"},   {"CLK", "Q_N", "fall"},
                                                     {"RESET_B", "Q", "fall"}, {"RESET_B", "Q_N", "rise"}};
  for (const auto* corner : {"tt", "ss", "ff"}) {
    auto file = stage::readStageFile(committed(corner), "sg13g2_dfrbp_1", corner);
    EXPECT_EQ(file.outputs.size(), 2u) << corner;
    size_t grids = 0;
    for (const auto& [related, pin, edge] : arcs) {
      auto name = std::string(corner) + " " + related + "-" + pin + " " + edge;
      auto held = file.heldStates(related, pin, edge);
      grids += held.size();
      if (related == "CLK") {
        EXPECT_EQ(held.size(), 1u) << name;
      }
      size_t last = 0;
      for (size_t k = 0; k < held.size(); ++k) {
        const auto& arc = *held[k];
        EXPECT_EQ(arc.points.size(), 100u) << name << " " << arc.sideState;
        for (const auto& point : arc.points)
          EXPECT_EQ(point.sideState, arc.sideState) << name;
        if (related == "CLK")
          continue;
        size_t place = std::find(order.begin(), order.end(), arc.sideState) - order.begin();
        EXPECT_LT(place, order.size()) << name << " " << arc.sideState;
        if (k > 0) {
          EXPECT_GT(place, last) << name << " " << arc.sideState;
        }
        last = place;
      }
    }
    EXPECT_EQ(file.arcs.size(), grids) << corner;
    EXPECT_THROW(stage::readStageFile(committed(corner), "sg13g2_dfrbp_2", corner), stage::StageError);
  }
}
