#include <gtest/gtest.h>

#include <Eigen/Dense>
#include <cmath>
#include <functional>

#include "sim/crossings.h"
#include "sim/network.h"
#include "sim/transient.h"

using namespace ubtau::sim;

namespace {

Waveform ramp(double rise) { return {{0.0, rise}, {0.0, 1.0}}; }

// Driven node, then a chain of resistors and capacitors
Network chain(const std::vector<double>& ohms, const std::vector<double>& farads, Waveform input) {
  Network network;
  network.sourceName = "vin";
  network.input = std::move(input);
  network.name.push_back("in");
  network.parent.push_back(-1);
  network.conductance.push_back(0.0);
  network.capacitance.push_back(0.0);
  network.shunt.push_back(0.0);
  for (size_t i = 0; i < ohms.size(); ++i) {
    network.name.push_back("n" + std::to_string(i + 1));
    network.parent.push_back(static_cast<int>(i));
    network.conductance.push_back(1.0 / ohms[i]);
    network.capacitance.push_back(farads[i]);
    network.shunt.push_back(0.0);
  }
  return network;
}

std::vector<NodeTiming> simulate(const Network& network, double stop, std::vector<int> nodes,
                                 TransientOptions options = {}) {
  Transient transient(network, stop, 0, options);
  CrossingFinder finder(network, std::move(nodes));
  transient.run([&](const StepView& step) { return finder.observe(step); });
  return finder.timings();
}

// First time a rising closed-form response reaches the level
double crossing(const std::function<double(double)>& response, double level, double stop) {
  double low = 0, high = stop;
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    (response(middle) >= level ? high : low) = middle;
  }
  return high;
}

void expectRelative(double value, double expected, double tolerance) {
  EXPECT_NEAR(value, expected, tolerance * std::fabs(expected)) << "relative " << value / expected - 1;
}

}  // namespace

TEST(TransientHand, OneRcUnderStep) {
  double r = 100, c = 1e-12, tau = r * c;
  auto timing = simulate(chain({r}, {c}, ramp(1e-18)), 20 * tau, {1});
  expectRelative(timing[0].delay, tau * std::log(2.0), 1e-4);
  expectRelative(timing[0].slew1090, tau * std::log(9.0), 1e-4);
  expectRelative(timing[0].slew2080, tau * std::log(4.0), 1e-4);
}

TEST(TransientHand, OneRcUnderSaturatedRamp) {
  double r = 100, c = 1e-12, tau = r * c, rise = 50e-12;
  auto response = [&](double t) {
    if (t <= rise)
      return (t - tau * (1 - std::exp(-t / tau))) / rise;
    return 1 - tau / rise * (std::exp(rise / tau) - 1) * std::exp(-t / tau);
  };
  auto timing = simulate(chain({r}, {c}, ramp(rise)), rise + 20 * tau, {1});
  expectRelative(timing[0].delay, crossing(response, 0.5, rise + 20 * tau) - rise / 2, 1e-4);
  expectRelative(timing[0].slew1090, crossing(response, 0.9, rise + 20 * tau) - crossing(response, 0.1, rise + 20 * tau),
                 1e-4);
  expectRelative(timing[0].slew2080, crossing(response, 0.8, rise + 20 * tau) - crossing(response, 0.2, rise + 20 * tau),
                 1e-4);
}

// Two sections under a step: v = 1 + a exp(s1 t) + b exp(s2 t) at each node.
// A node that settles inside the step's own 1e-18 s has no delay to compare.
void expectTwoSectionsMatchClosedForm(double r1, double c1, double r2, double c2, double stop, bool nearDelay) {
  Eigen::Matrix2d system;
  system << -(1 / r1 + 1 / r2) / c1, 1 / (r2 * c1), 1 / (r2 * c2), -1 / (r2 * c2);
  Eigen::EigenSolver<Eigen::Matrix2d> modes(system);
  Eigen::Matrix2d vectors = modes.eigenvectors().real();
  Eigen::Vector2d rates = modes.eigenvalues().real();
  // starts from 0 against the final value 1 at both nodes
  Eigen::Vector2d weights = vectors.colPivHouseholderQr().solve(Eigen::Vector2d(-1, -1));
  auto timing = simulate(chain({r1, r2}, {c1, c2}, ramp(1e-18)), stop, {1, 2});
  double end = 30 * (r1 * (c1 + c2) + r2 * c2);
  for (int k = 0; k < 2; ++k) {
    auto response = [&](double t) {
      return 1 + vectors(k, 0) * weights(0) * std::exp(rates(0) * t) + vectors(k, 1) * weights(1) * std::exp(rates(1) * t);
    };
    if (k == 1 || nearDelay)
      expectRelative(timing[k].delay, crossing(response, 0.5, end), 1e-4);
    expectRelative(timing[k].slew1090, crossing(response, 0.9, end) - crossing(response, 0.1, end), 1e-4);
    expectRelative(timing[k].slew2080, crossing(response, 0.8, end) - crossing(response, 0.2, end), 1e-4);
  }
}

TEST(TransientHand, TwoNodeChainUnderStep) {
  double r1 = 50, c1 = 0.4e-12, r2 = 120, c2 = 0.9e-12;
  expectTwoSectionsMatchClosedForm(r1, c1, r2, c2, 30 * (r1 * (c1 + c2) + r2 * c2), true);
}

// A node with no capacitor between two resistors is one resistor of their sum
TEST(TransientHand, NodeWithoutCapacitorFollowsItsNeighbours) {
  double r1 = 30, r2 = 70, c = 1e-12, tau = (r1 + r2) * c;
  auto timing = simulate(chain({r1, r2}, {0.0, c}, ramp(1e-18)), 20 * tau, {1, 2});
  expectRelative(timing[1].delay, tau * std::log(2.0), 1e-4);
  // the middle node jumps to 0.7 with the step, then is 1 - 0.3 exp(-t/tau)
  expectRelative(timing[0].slew1090, tau * std::log(3.0), 1e-4);
  expectRelative(timing[0].slew2080, tau * std::log(1.5), 1e-4);
  EXPECT_LT(timing[0].delay, 1e-18);
}

TEST(TransientHand, FallingInputGivesTheSameDelays) {
  double r = 100, c = 1e-12, tau = r * c;
  auto timing = simulate(chain({r}, {c}, Waveform{{0.0, 1e-18}, {1.0, 0.0}}), 20 * tau, {1});
  expectRelative(timing[0].delay, tau * std::log(2.0), 1e-4);
  expectRelative(timing[0].slew1090, tau * std::log(9.0), 1e-4);
}

// Time constants of 1 fs and 1 ns under a step: no node passes the swing
TEST(TransientStiff, NoRingingAfterAStep) {
  auto network = chain({1.0, 1000.0}, {1e-15, 1e-12}, ramp(1e-18));
  Transient transient(network, 20e-9);
  double highest = 0, lowest = 0;
  auto count = transient.run([&](const StepView& step) {
    for (int i = 1; i < network.size(); ++i) {
      highest = std::max(highest, step.voltage1[i]);
      lowest = std::min(lowest, step.voltage1[i]);
    }
    return true;
  });
  std::cout << "steps " << count.accepted << ", rejected " << count.rejected << ", highest " << highest - 1
            << " above the swing, lowest " << lowest << "\n";
  EXPECT_LE(highest, 1 + 1e-6);
  EXPECT_GE(lowest, -1e-6);
  EXPECT_GT(highest, 1 - 1e-6);
}

// The elimination against a dense solve of the same tree
TEST(TreeSolver, MatchesADenseSolve) {
  Network network = chain({10, 20, 30}, {1e-15, 2e-15, 3e-15}, ramp(1e-12));
  // a branch from n1 and a shunt on n3
  network.name.push_back("b1");
  network.parent.push_back(1);
  network.conductance.push_back(1.0 / 40);
  network.capacitance.push_back(4e-15);
  network.shunt.push_back(0.0);
  network.shunt[3] = 1.0 / 500;

  int count = network.size();
  std::vector<double> diagonal{0, 0.3, 0.2, 0.1, 0.05}, rhs{0, 1, -2, 3, 0.5}, x(count, 0.0);
  x[0] = 0.7;

  Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(count - 1, count - 1);
  Eigen::VectorXd right(count - 1);
  for (int i = 1; i < count; ++i) {
    matrix(i - 1, i - 1) += diagonal[i] + network.shunt[i] + network.conductance[i];
    right(i - 1) = rhs[i];
    int up = network.parent[i];
    if (up == 0) {
      right(i - 1) += network.conductance[i] * x[0];
    } else {
      matrix(up - 1, up - 1) += network.conductance[i];
      matrix(i - 1, up - 1) -= network.conductance[i];
      matrix(up - 1, i - 1) -= network.conductance[i];
    }
  }
  Eigen::VectorXd dense = matrix.lu().solve(right);

  TreeSolver solver(network);
  solver.solve(diagonal, rhs, x);
  for (int i = 1; i < count; ++i)
    EXPECT_NEAR(x[i], dense(i - 1), 1e-12 * std::fabs(dense(i - 1))) << network.name[i];
}

TEST(TransientLimits, StepCountIsALimit) {
  auto network = chain({100.0}, {1e-12}, ramp(1e-18));
  TransientOptions options;
  options.stepLimit = 10;
  Transient transient(network, 2e-9, 0, options);
  EXPECT_THROW(transient.run([](const StepView&) { return true; }), SolverError);
}

TEST(TransientLimits, NodeThatNeverCrossesIsAnError) {
  double tau = 100e-12;
  auto network = chain({100.0}, {1e-12}, ramp(1e-18));
  Transient transient(network, 0.5 * tau);
  CrossingFinder finder(network, {1});
  transient.run([&](const StepView& step) { return finder.observe(step); });
  try {
    finder.timings();
    FAIL() << "no error";
  } catch (const SolverError& error) {
    EXPECT_NE(std::string(error.what()).find("node n1 never crosses 50%"), std::string::npos) << error.what();
  }
}

TEST(TransientLimits, InputThatNeverSwitchesIsAnError) {
  auto network = chain({100.0}, {1e-12}, Waveform{{0.0}, {1.0}});
  EXPECT_THROW(CrossingFinder(network, {1}), SolverError);
}

// A node whose own time constant is near 1e-18 s, behind a large load, under
// a 1 ns ramp: once the start has died away each node trails the ramp by its
// Elmore delay. Its slopes carry the trapezoidal rule's ringing, which had put
// the crossing of unbalanced_100_c node 1 at 0.29 ps against 0.63 ps.
TEST(TransientHand, StiffNodeUnderSlowRampTrailsByItsElmoreDelay) {
  double r1 = 6.4, c1 = 0.15e-15, r2 = 24, c2 = 60e-15, rise = 1000e-12;
  auto timing = simulate(chain({r1, r2}, {c1, c2}, ramp(rise)), rise + 20 * (r1 + r2) * c2, {1, 2});
  expectRelative(timing[0].delay, r1 * (c1 + c2), 1e-4);
  expectRelative(timing[1].delay, r1 * (c1 + c2) + r2 * c2, 1e-4);
}

// A dip or an undershoot on the way does not make a swing of its own
TEST(InputEdge, RunsToTheValueFarthestFromTheStart) {
  auto dip = inputEdge(Waveform{{0, 10e-12, 11e-12, 20e-12}, {0, 0.5, 0.499, 1}});
  EXPECT_EQ(dip.from, 0.0);
  EXPECT_EQ(dip.to, 1.0);
  auto undershoot = inputEdge(Waveform{{0, 5e-12, 25e-12}, {0, -0.02, 1}});
  EXPECT_EQ(undershoot.to, 1.0);
  auto pulse = inputEdge(Waveform{{1e-12, 2e-12, 5e-12, 6e-12}, {0.2, 1.2, 1.2, 0.2}});
  EXPECT_EQ(pulse.from, 0.2);
  EXPECT_EQ(pulse.to, 1.2);
  EXPECT_DOUBLE_EQ(firstCrossing(Waveform{{0, 10e-12, 11e-12, 20e-12}, {0, 0.5, 0.499, 1}}, dip, 0.5), 10e-12);
}

// A 10 mohm section at the driver has a time constant of 1e-16 s. The first
// step after each corner once took its error from the slopes, which held it
// below 1e-9 of a 20 ns stop time and stopped the run.
TEST(TransientStiff, TinyDriverSectionWithALongStopTime) {
  expectTwoSectionsMatchClosedForm(10e-3, 10e-15, 10e3, 10e-15, 20e-9, false);
  expectTwoSectionsMatchClosedForm(10e-3, 10e-15, 10e3, 10e-15, 10e-6, false);
}
