#include <gtest/gtest.h>

#include <cmath>
#include <sstream>

#include "ceff/delay_report.h"
#include "ceff/driver_arc.h"
#include "ceff/effective_capacitance.h"
#include "ceff/ramp_response.h"
#include "ceff/sink_timing.h"
#include "liberty/liberty.h"
#include "sample_trees.h"

using namespace ubtau;
using ceff::Edge;

namespace {

constexpr double pico = 1e-12, femto = 1e-15;

liberty::Header kitLikeHeader() {
  liberty::Header header;
  header.units = {1e-9, 1e-12, 1, 1e-6, 1e-12, 1e3};
  auto& t = header.thresholds;
  t.inputRise = t.inputFall = t.outputRise = t.outputFall = 0.5;
  t.slewLowerRise = t.slewLowerFall = 0.2;
  t.slewUpperRise = t.slewUpperFall = 0.8;
  t.slewDerate = 1;
  return header;
}

// delay = base + slewGain S + resistance C, slew = slewBase + slewSlope C
ceff::DriverArc linearArc(Edge edge, double resistance, double slewBase, double slewSlope) {
  ceff::DriverArc arc;
  arc.cell = "linear";
  arc.relatedPin = "CLK";
  arc.outputPin = "Q";
  arc.timingType = "rising_edge";
  arc.edge = edge;
  arc.header = kitLikeHeader();
  std::vector<double> slews{10 * pico, 100 * pico, 1000 * pico};
  std::vector<double> loads{1 * femto, 50 * femto, 150 * femto, 300 * femto};
  for (auto* table : {&arc.delay, &arc.slew}) {
    table->index1 = slews;
    table->index2 = loads;
  }
  for (double s : slews)
    for (double c : loads) {
      arc.delay.values.push_back(100 * pico + 0.3 * s + resistance * c);
      arc.slew.values.push_back(slewBase + slewSlope * c);
    }
  return arc;
}

// The driver pin with its capacitor and one sink behind a resistor

}  // namespace

// Hand checks of the closed form

TEST(RampResponse, StepIntoCapacitorCrossesAtTimeConstantTimesLog) {
  double tau = 1e3 * 100 * femto;
  ceff::RampResponse step({1e3, 0}, {100 * femto, 0, 0});
  EXPECT_NEAR(step.pinCrossing(0.5), tau * std::log(2.0), 1e-9 * tau);
  EXPECT_NEAR(step.pinCrossing(0.8) - step.pinCrossing(0.2), tau * std::log(4.0), 1e-9 * tau);
}

TEST(RampResponse, RampIntoCapacitorMatchesItsClosedForm) {
  double r = 1e3, c = 100 * femto, tau = r * c, length = 20 * pico;
  ceff::RampResponse ramp({r, length}, {c, 0, 0});
  // after the ramp: v = 1 - exp(-t/tau) tau (exp(T/tau) - 1) / T
  auto crossing = [&](double share) {
    return tau * std::log(tau * (std::exp(length / tau) - 1) / (length * (1 - share)));
  };
  ASSERT_GT(crossing(0.2), length);
  EXPECT_NEAR(ramp.pinCrossing(0.5), crossing(0.5), 1e-9 * tau);
  EXPECT_NEAR(ramp.pinCrossing(0.8) - ramp.pinCrossing(0.2), crossing(0.8) - crossing(0.2), 1e-9 * tau);
  EXPECT_NEAR(ramp.pinCrossing(0.8) - ramp.pinCrossing(0.2), tau * std::log(4.0), 1e-9 * tau);
  EXPECT_NEAR(ramp.charge(1e-6), c, 1e-12 * c);
}

TEST(RampResponse, PiWithoutResistanceIsItsTotal) {
  ceff::RampResponse pi({2e3, 50 * pico}, {30 * femto, 0, 70 * femto});
  ceff::RampResponse lumped({2e3, 50 * pico}, {100 * femto, 0, 0});
  for (double t : {10 * pico, 60 * pico, 300 * pico})
    EXPECT_NEAR(pi.pin(t), lumped.pin(t), 1e-12);
}

TEST(RampResponse, PiSettlesWithItsWholeCharge) {
  ceff::RampResponse pi({2e3, 50 * pico}, {30 * femto, 1e3, 70 * femto});
  EXPECT_NEAR(pi.charge(1e-6), 100 * femto, 1e-9 * femto);
  EXPECT_NEAR(pi.pin(1e-6), 1.0, 1e-12);
  // the far capacitor lags, so the pin leads a lumped load of the same total
  ceff::RampResponse lumped({2e3, 50 * pico}, {100 * femto, 0, 0});
  EXPECT_LT(pi.pinCrossing(0.5), lumped.pinCrossing(0.5));
}

TEST(RampResponse, PiWithNoNearCapacitorIsItsFarBehindBothResistances) {
  ceff::RampResponse pi({2e3, 0}, {0, 1e3, 70 * femto});
  double tau = 3e3 * 70 * femto;
  // the pin divides the step and the far node: 1/3 + 2/3 (1 - exp(-t/tau))
  EXPECT_NEAR(pi.pinCrossing(0.5), tau * std::log(4.0 / 3.0), 1e-9 * tau);
}

TEST(RampResponse, RefusesWhatNoDriverHas) {
  EXPECT_THROW(ceff::RampResponse({0, 10 * pico}, {1 * femto, 0, 0}), std::invalid_argument);
  EXPECT_THROW(ceff::RampResponse({1e3, -1 * pico}, {1 * femto, 0, 0}), std::invalid_argument);
  EXPECT_THROW(ceff::RampResponse({1e3, 1 * pico}, {0, 0, 0}), std::invalid_argument);
}

// The driver resistance

TEST(DriverResistance, IsLogTwoTimesTheSlopeOfALinearTable) {
  for (Edge edge : {Edge::rise, Edge::fall}) {
    double slope = edge == Edge::rise ? 2000.0 : 1500.0;
    auto arc = linearArc(edge, slope, 200 * pico, 1000.0);
    EXPECT_NEAR(ceff::driverResistance(arc, 55 * pico, 80 * femto), std::log(2.0) * slope, 1e-6 * slope);
    // at the last index the step lies below
    EXPECT_NEAR(ceff::driverResistance(arc, 55 * pico, 300 * femto), std::log(2.0) * slope, 1e-6 * slope);
  }
}

TEST(DriverResistance, RefusesALoadOffTheGrid) {
  auto arc = linearArc(Edge::rise, 2000, 200 * pico, 1000.0);
  EXPECT_THROW(ceff::driverResistance(arc, 55 * pico, 301 * femto), liberty::OutOfGrid);
  EXPECT_THROW(ceff::driverResistance(arc, 5 * pico, 80 * femto), liberty::OutOfGrid);
}

TEST(RampFit, ReproducesTheTablesOwnClockToQFallAtTwoTenthsPicofarad) {
  auto library = liberty::readLibertyFile(UBTAU_SOURCE_DIR "/lib/tt/sg13g2_dfrbp_1.lib");
  auto arc = ceff::findArc(library, "sg13g2_dfrbp_1", "CLK", "Q", Edge::fall);
  double slew = 18.6 * pico, load = 0.2e-12;
  liberty::TableLookup delayTable(arc.delay, liberty::TableLookup::Extrapolation::refuse);
  liberty::TableLookup slewTable(arc.slew, liberty::TableLookup::Extrapolation::refuse);
  double delay = delayTable.value(slew, load), transition = slewTable.value(slew, load);

  // the slope alone has no fit here, ln 2 times it has
  double slope = ceff::driverResistance(arc, slew, load) / std::log(2.0);
  EXPECT_NEAR(slope, 2191, 1);
  EXPECT_GT(slope * load * std::log(4.0), transition);

  auto fit = ceff::fitRamp(ceff::driverResistance(arc, slew, load), load, delay, transition, ceff::sharesOf(arc));
  EXPECT_FALSE(fit.limited);
  ceff::RampResponse response({fit.resistance, fit.duration}, {load, 0, 0});
  EXPECT_NEAR(fit.start + response.pinCrossing(0.5), delay, 1e-9 * delay);
  EXPECT_NEAR(response.pinCrossing(0.8) - response.pinCrossing(0.2), transition, 1e-9 * transition);
}

TEST(RampFit, ASlopePastTheStepBoundIsLimitedToAStep) {
  double load = 50 * femto, transition = 100 * pico, delay = 300 * pico;
  double bound = transition / (load * std::log(4.0));
  auto fit = ceff::fitRamp(1.01 * bound, load, delay, transition, {});
  EXPECT_TRUE(fit.limited);
  EXPECT_NEAR(fit.resistance, bound, 1e-9 * bound);
  EXPECT_EQ(fit.duration, 0);
  EXPECT_NEAR(fit.start + bound * load * std::log(2.0), delay, 1e-9 * delay);

  auto inside = ceff::fitRamp(0.99 * bound, load, delay, transition, {});
  EXPECT_FALSE(inside.limited);
  EXPECT_GT(inside.duration, 0);
}

TEST(EffectiveCapacitance, ATableThatBreaksTheStepBoundIsLimitedAndSaysSo) {
  // 10 kohm of slope against a 100 ps slew: a step behind ln 2 of it needs 480 ps at 50 fF
  auto arc = linearArc(Edge::rise, 10e3, 100 * pico, 0);
  auto result = ceff::effectiveCapacitance(arc, {50 * femto, 0, 0}, 55 * pico);
  EXPECT_TRUE(result.ramp.limited);
  EXPECT_NEAR(result.tableResistance, std::log(2.0) * 10e3, 1e-3);
  EXPECT_LT(result.ramp.resistance, result.tableResistance);
}

// Ceff hand checks

TEST(EffectiveCapacitance, PiWithoutResistanceGivesItsTotal) {
  auto arc = linearArc(Edge::rise, 2000, 200 * pico, 1000.0);
  auto result = ceff::effectiveCapacitance(arc, {30 * femto, 0, 70 * femto}, 55 * pico);
  EXPECT_NEAR(result.ceff, 100 * femto, 1e-6 * femto);
}

TEST(EffectiveCapacitance, PiWithoutFarCapacitorGivesItsNear) {
  auto arc = linearArc(Edge::fall, 1500, 200 * pico, 1000.0);
  auto result = ceff::effectiveCapacitance(arc, {30 * femto, 500, 0}, 55 * pico);
  EXPECT_NEAR(result.ceff, 30 * femto, 1e-6 * femto);
}

TEST(EffectiveCapacitance, ShieldedFarCapacitorCountsInPart) {
  auto arc = linearArc(Edge::rise, 2000, 200 * pico, 1000.0);
  pi::PiModel pi{37 * femto, 1500, 180 * femto};
  auto result = ceff::effectiveCapacitance(arc, pi, 55 * pico);
  EXPECT_GT(result.ceff, pi.near);
  EXPECT_LT(result.ceff, pi.total());
  liberty::TableLookup delayTable(arc.delay, liberty::TableLookup::Extrapolation::refuse);
  EXPECT_NEAR(result.delay, delayTable.value(55 * pico, result.ceff), 1e-15);

  // at the fixed point the pi holds Ceff's charge when its own pin is at 50%
  ceff::RampResponse onPi({result.ramp.resistance, result.ramp.duration}, pi);
  EXPECT_NEAR(onPi.charge(onPi.pinCrossing(0.5)) / 0.5, result.ceff, 1e-3 * result.ceff);
  // which comes later than the lumped waveform's 50% point on a shielded pi
  EXPECT_GT(onPi.pinCrossing(0.5), result.delay - result.ramp.start);
}

TEST(EffectiveCapacitance, OneIterationShortOfTheLimitFailsWithTheLastValues) {
  auto arc = linearArc(Edge::rise, 2000, 200 * pico, 1000.0);
  pi::PiModel pi{37 * femto, 1500, 180 * femto};
  auto result = ceff::effectiveCapacitance(arc, pi, 55 * pico);
  ASSERT_GT(result.iterations, 1);

  ceff::CeffOptions shorter;
  shorter.iterationLimit = result.iterations - 1;
  try {
    ceff::effectiveCapacitance(arc, pi, 55 * pico, shorter);
    FAIL() << "converged one iteration early";
  } catch (const ceff::NotConverged& error) {
    std::string text = error.what();
    EXPECT_NE(text.find("last Ceff"), std::string::npos) << text;
    EXPECT_NE(text.find("Rd"), std::string::npos) << text;
  }

  ceff::CeffOptions exact;
  exact.iterationLimit = result.iterations;
  EXPECT_NO_THROW(ceff::effectiveCapacitance(arc, pi, 55 * pico, exact));
}

TEST(EffectiveCapacitance, AMoveJustPastTheToleranceIsNotConverged) {
  double ceff = 100 * femto;
  EXPECT_FALSE(ceff::converged(ceff, ceff * (1 + 1.0001e-4), 1e-4));
  EXPECT_FALSE(ceff::converged(ceff, ceff * (1 - 1.0001e-4), 1e-4));
  EXPECT_TRUE(ceff::converged(ceff, ceff * (1 + 0.9999e-4), 1e-4));
  EXPECT_TRUE(ceff::converged(ceff, ceff * (1 - 0.9999e-4), 1e-4));
}

TEST(EffectiveCapacitance, RefusesAnInputSlewOffTheGrid) {
  auto arc = linearArc(Edge::rise, 2000, 200 * pico, 1000.0);
  EXPECT_THROW(ceff::effectiveCapacitance(arc, {30 * femto, 500, 70 * femto}, 1001 * pico), liberty::OutOfGrid);
  EXPECT_THROW(ceff::effectiveCapacitance(arc, {0.2 * femto, 500, 0.3 * femto}, 55 * pico), liberty::OutOfGrid);
}

// The arc from Liberty, by edge and sense

TEST(DriverArc, TakesTheEdgesOwnTables) {
  auto library = liberty::readLibertyFile(UBTAU_SOURCE_DIR "/lib/tt/sg13g2_dfrbp_1.lib");
  auto rise = ceff::findArc(library, "sg13g2_dfrbp_1", "CLK", "Q", Edge::rise);
  auto fall = ceff::findArc(library, "sg13g2_dfrbp_1", "CLK", "Q", Edge::fall);
  // first entries of cell_rise and cell_fall in the written library
  EXPECT_DOUBLE_EQ(rise.delay.at(0, 0), 0.178927e-9);
  EXPECT_DOUBLE_EQ(fall.delay.at(0, 0), 0.158943e-9);
  EXPECT_DOUBLE_EQ(rise.delay.index2.back(), 0.3e-12);
  EXPECT_EQ(rise.timingType, "rising_edge");

  auto clear = ceff::findArc(library, "sg13g2_dfrbp_1", "RESET_B", "Q", Edge::fall);
  EXPECT_EQ(clear.timingType, "clear");
  EXPECT_THROW(ceff::findArc(library, "sg13g2_dfrbp_1", "RESET_B", "Q", Edge::rise), liberty::LibertyError);
  EXPECT_THROW(ceff::findArc(library, "sg13g2_dfrbp_1", "D", "Q", Edge::rise), liberty::LibertyError);
  EXPECT_THROW(ceff::findArc(library, "nocell", "CLK", "Q", Edge::rise), liberty::LibertyError);
}

TEST(DriverArc, SharesFollowTheOutputsDirection) {
  auto header = kitLikeHeader();
  header.thresholds.slewLowerFall = 0.1;
  header.thresholds.slewUpperFall = 0.7;
  ceff::DriverArc arc;
  arc.header = header;
  arc.edge = Edge::fall;
  EXPECT_DOUBLE_EQ(arc.slewLower(), 0.3);
  EXPECT_DOUBLE_EQ(arc.slewUpper(), 0.9);
  arc.edge = Edge::rise;
  EXPECT_DOUBLE_EQ(arc.slewLower(), 0.2);
  EXPECT_DOUBLE_EQ(arc.slewUpper(), 0.8);
}

// Sinks through the tree

TEST(SinkTiming, OneSinkBehindBothResistancesMatchesTheClosedForm) {
  auto tree = samples::oneSink(0, 1000, 100 * femto);

  ceff::RampFit driver{2000, 40 * pico, 80 * pico, false};
  ceff::RampResponse closed({3000, 80 * pico}, {100 * femto, 0, 0});
  for (Edge edge : {Edge::rise, Edge::fall}) {
    auto sinks = ceff::timeSinks(tree, driver, edge).sinks;
    ASSERT_EQ(sinks.size(), 1u);
    EXPECT_EQ(sinks[0].pin, "s1:D");
    // the solver holds its local error to 1e-6 of the swing a step
    double delay = driver.start + closed.pinCrossing(0.5);
    double slew = closed.pinCrossing(0.8) - closed.pinCrossing(0.2);
    EXPECT_NEAR(sinks[0].delay, delay, 1e-4 * delay);
    EXPECT_NEAR(sinks[0].slew, slew, 1e-4 * slew);
  }
}

TEST(SinkTiming, AStepDriverTimesLikeTheClosedForm) {
  auto tree = samples::oneSink(0, 1000, 100 * femto);
  ceff::RampFit step{2000, -10 * pico, 0, true};
  auto sinks = ceff::timeSinks(tree, step, Edge::rise).sinks;
  double tau = 3000 * 100 * femto;
  EXPECT_NEAR(sinks[0].delay, -10 * pico + tau * std::log(2.0), 1e-4 * tau);
  EXPECT_NEAR(sinks[0].slew, tau * std::log(4.0), 1e-4 * tau);
}

// The report

TEST(DelayReport, RoundTripsInTheLibertysUnits) {
  ceff::DelayReport report;
  report.net = "chain_5_a";
  report.cell = "sg13g2_dfrbp_1";
  report.relatedPin = "CLK";
  report.outputPin = "Q_N";
  report.edge = "fall";
  report.timingType = "rising_edge";
  report.inputSlew = 123 * pico;
  report.piNear = 2 * femto;
  report.piResistance = 34;
  report.piFar = 7 * femto;
  report.ceff = 8.5 * femto;
  report.cellDelay = 170 * pico;
  report.cellSlew = 30 * pico;
  report.rd = 1500;
  report.rdLimited = true;
  report.rampStart = -5 * pico;
  report.rampDuration = 0;
  report.iterations = 3;
  report.driver = "stage";
  report.sideState = "CLK=1,D=0";
  report.driverDelay = 172 * pico;
  report.driverSlew = 29 * pico;
  report.sinks = {{"s1:CLK", 180 * pico, 31 * pico}, {"s2:D", 181 * pico, 32 * pico}};

  std::stringstream text;
  ceff::writeDelayReport(text, report, kitLikeHeader().units, "ubtau delay test");
  EXPECT_NE(text.str().find("ceff = 0.0085\n"), std::string::npos) << text.str();
  EXPECT_NE(text.str().find("s2:D,0.181,0.032\n"), std::string::npos) << text.str();
  auto back = ceff::readDelayReport(text, "text");
  EXPECT_EQ(back.outputPin, "Q_N");
  EXPECT_EQ(back.edge, "fall");
  EXPECT_TRUE(back.rdLimited);
  EXPECT_NEAR(back.ceff, report.ceff, 1e-9 * report.ceff);
  EXPECT_NEAR(back.rd, 1500, 1e-6);
  EXPECT_NEAR(back.rampStart, report.rampStart, 1e-21);
  ASSERT_EQ(back.sinks.size(), 2u);
  EXPECT_NEAR(back.sinks[1].delay, 181 * pico, 1e-21);
  EXPECT_EQ(back.driver, "stage");
  EXPECT_EQ(back.sideState, "CLK=1,D=0");
  EXPECT_NEAR(back.driverDelay, 172 * pico, 1e-21);
  EXPECT_NEAR(back.driverSlew, 29 * pico, 1e-21);
}

TEST(DelayReport, RefusesMissingGarbledAndRepeatedLines) {
  std::string good =
      "net = n\ncell = c\narc = CLK-Q\nedge = rise\ntiming_type = rising_edge\ntime_unit = 1ns\n"
      "capacitance_unit = 1pf\nresistance_unit = 1kohm\ninput_slew = 0.1\npi_near = 0.001\n"
      "pi_resistance = 0.1\npi_far = 0.002\nceff = 0.0025\ncell_delay = 0.2\ncell_slew = 0.05\nrd = 1\n"
      "rd_limited = no\nramp_start = 0.01\nramp_duration = 0.1\niterations = 4\ndriver = thevenin\nside_state = -\n"
      "driver_delay = 0.21\ndriver_slew = 0.05\n\nsink,delay,slew\ns1:D,0.3,0.06\n";
  auto read = [](const std::string& text) {
    std::istringstream in(text);
    return ceff::readDelayReport(in, "report");
  };
  EXPECT_NO_THROW(read(good));

  auto replaced = [&](const std::string& from, const std::string& to) {
    std::string text = good;
    text.replace(text.find(from), from.size(), to);
    return text;
  };
  EXPECT_THROW(read(replaced("ceff = 0.0025\n", "")), ceff::ReportError);
  EXPECT_THROW(read(replaced("ceff = 0.0025", "ceff = 0.0025x")), ceff::ReportError);
  EXPECT_THROW(read(replaced("ceff = 0.0025", "ceff = nan")), ceff::ReportError);
  EXPECT_THROW(read(replaced("rd = 1\n", "rd = 1\nrd = 2\n")), ceff::ReportError);
  EXPECT_THROW(read(replaced("edge = rise", "edge = up")), ceff::ReportError);
  EXPECT_THROW(read(replaced("arc = CLK-Q", "arc = CLKQ")), ceff::ReportError);
  EXPECT_THROW(read(replaced("arc = CLK-Q", "arc = CLK-")), ceff::ReportError);
  EXPECT_THROW(read(replaced("s1:D,0.3,0.06", "s1:D,0.3")), ceff::ReportError);
  EXPECT_THROW(read(replaced("s1:D,0.3,0.06", "s1:D,0.3,0.06\ns1:D,0.3,0.06")), ceff::ReportError);
  EXPECT_THROW(read(replaced("s1:D,0.3,0.06\n", "")), ceff::ReportError);
  EXPECT_THROW(read(replaced("time_unit = 1ns", "time_unit = 1nV")), ceff::ReportError);
  EXPECT_THROW(read(replaced("net = n", "nett = n")), ceff::ReportError);
  EXPECT_THROW(read(replaced("driver = thevenin", "driver = ramp")), ceff::ReportError);
  EXPECT_THROW(read(replaced("side_state = -\n", "")), ceff::ReportError);
  EXPECT_THROW(read(replaced("driver_delay = 0.21", "driver_delay = 0.21ns")), ceff::ReportError);
  EXPECT_THROW(read(""), ceff::ReportError);
  EXPECT_THROW(ceff::readDelayReportFile("/nonexistent/report.txt"), ceff::ReportError);
}

// The closed form of the pi against the transient solver on the same three nodes
TEST(RampResponse, PiMatchesTheTransientSolver) {
  pi::PiModel pi{37 * femto, 1556, 180 * femto};
  double rd = 1900, start = 30 * pico, length = 700 * pico;
  ceff::RampResponse closed({rd, length}, pi);

  // a one-sink tree: the pin with the near capacitor, the far one behind R
  auto tree = samples::oneSink(pi.near, pi.resistance, pi.far);
  ceff::RampFit driver{rd, start, length, false};
  auto sinks = ceff::timeSinks(tree, driver, Edge::rise).sinks;

  // the far node from the closed form: charge = near v1 + far v2
  auto far = [&](double t) { return (closed.charge(t) - pi.near * closed.pin(t)) / pi.far; };
  double low = 0, high = 1e-8;
  for (int step = 0; step < 200; ++step) {
    double middle = 0.5 * (low + high);
    (far(middle) < 0.5 ? low : high) = middle;
  }
  EXPECT_NEAR(sinks[0].delay, start + low, 1e-4 * (start + low));
}
