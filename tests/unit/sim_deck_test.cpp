#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "sim/deck.h"

#include "marked_line.h"

using namespace ubtau::sim;

namespace {

const std::string path = "inline.sp";

// A title, BODY, then the .tran and .end lines
std::string deckText(const std::string& body, const std::string& tran = ".tran 1p 1n\n") {
  return "* test deck\n" + body + tran + ".end\n";
}

Deck parse(const std::string& text) { return parseDeck(text, path); }

double number(const std::string& text) {
  double value = 0;
  EXPECT_TRUE(spiceNumber(text, value)) << text;
  return value;
}

// The text marks the line that must be refused with "; // refused", an
// inline comment to the reader
void expectRefused(const std::string& text, const std::string& words) {
  int marked = ubtau::samples::markedLine(text);
  ASSERT_GT(marked, 0) << "no line marked in the text";

  try {
    parse(text);
    ADD_FAILURE() << "read the deck";
  } catch (const DeckError& error) {
    std::string message = error.what();
    EXPECT_EQ(error.file(), path);
    EXPECT_EQ(error.line(), marked) << message;
    EXPECT_EQ(message.rfind(path + ":" + std::to_string(marked) + ": ", 0), 0u) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  }
}

VoltageSource onlySource(const Deck& deck) {
  EXPECT_EQ(deck.sources.size(), 1u);
  if (deck.sources.empty())
    throw std::runtime_error("the deck has no source");
  return deck.sources[0];
}

void expectCorners(const Waveform& waveform, const std::vector<double>& time, const std::vector<double>& value) {
  EXPECT_EQ(waveform.time, time);
  EXPECT_EQ(waveform.value, value);
}

}  // namespace

// Numbers

TEST(SpiceNumber, PlainDecimals) {
  EXPECT_EQ(number("1"), 1.0);
  EXPECT_EQ(number("-2.5"), -2.5);
  EXPECT_EQ(number("+.5"), 0.5);
  EXPECT_EQ(number("5."), 5.0);
  EXPECT_EQ(number("1e3"), 1000.0);
  EXPECT_EQ(number("1.5E-2"), 0.015);
}

TEST(SpiceNumber, ScaleSuffixes) {
  EXPECT_EQ(number("1t"), 1e12);
  EXPECT_EQ(number("1g"), 1e9);
  EXPECT_EQ(number("1k"), 1e3);
  EXPECT_EQ(number("1u"), 1e-6);
  EXPECT_EQ(number("1n"), 1e-9);
  EXPECT_EQ(number("1p"), 1e-12);
  EXPECT_EQ(number("1f"), 1e-15);
  EXPECT_EQ(number("1a"), 1e-18);
  EXPECT_EQ(number("4.7K"), 4.7e3);
  EXPECT_EQ(number("2.2N"), 2.2e-9);
}

TEST(SpiceNumber, MegIsNotMilli) {
  EXPECT_EQ(number("1meg"), 1e6);
  EXPECT_EQ(number("1MEG"), 1e6);
  EXPECT_EQ(number("1m"), 1e-3);
  EXPECT_EQ(number("1M"), 1e-3);
}

TEST(SpiceNumber, MilIsAThousandthOfAnInch) {
  EXPECT_DOUBLE_EQ(number("2mil"), 50.8e-6);
  EXPECT_DOUBLE_EQ(number("1MIL"), 25.4e-6);
}

TEST(SpiceNumber, ExponentAndSuffixCombine) {
  EXPECT_EQ(number("1e-3k"), 1.0);
  EXPECT_EQ(number("2.5e3p"), 2.5e-9);
}

TEST(SpiceNumber, SignedFractionWithSuffix) { EXPECT_EQ(number("-.5u"), -0.5e-6); }

TEST(SpiceNumber, UnitLettersAfterTheSuffixAreIgnored) {
  EXPECT_EQ(number("10pF"), 10e-12);
  EXPECT_EQ(number("1kohm"), 1e3);
  EXPECT_EQ(number("5ns"), 5e-9);
  EXPECT_EQ(number("3V"), 3.0);
}

TEST(SpiceNumber, GarbledTextIsNoNumber) {
  for (const char* text : {"p10", "1..2", "", "-", ".", "e3", "k", "1k5", "1 2", "1e400", "inf", "nan", "{r1}"}) {
    double value = 42;
    EXPECT_FALSE(spiceNumber(text, value)) << "'" << text << "'";
    EXPECT_EQ(value, 42) << "'" << text << "'";
  }
}

// Waveforms

TEST(DeckWaveform, HeldBeforeTheFirstCorner) {
  Waveform waveform{{1, 3}, {2, 6}};
  EXPECT_EQ(waveform.at(0), 2.0);
  EXPECT_EQ(waveform.at(-5), 2.0);
}

TEST(DeckWaveform, ExactAtCorners) {
  Waveform waveform{{1, 3, 4}, {2, 6, -1}};
  EXPECT_EQ(waveform.at(1), 2.0);
  EXPECT_EQ(waveform.at(3), 6.0);
  EXPECT_EQ(waveform.at(4), -1.0);
}

TEST(DeckWaveform, LinearBetweenCorners) {
  Waveform waveform{{1, 3, 4}, {2, 6, -1}};
  EXPECT_EQ(waveform.at(2), 4.0);
  EXPECT_EQ(waveform.at(3.5), 2.5);
}

TEST(DeckWaveform, HeldAfterTheLastCorner) {
  Waveform waveform{{1, 3}, {2, 6}};
  EXPECT_EQ(waveform.at(10), 6.0);
}

TEST(DeckWaveform, OneCornerIsConstant) {
  Waveform waveform{{0}, {1.2}};
  EXPECT_EQ(waveform.at(-1), 1.2);
  EXPECT_EQ(waveform.at(5), 1.2);
}

TEST(DeckWaveform, NoCornersHaveNoValue) { EXPECT_THROW(Waveform{}.at(0), std::logic_error); }

// Lines

TEST(DeckLines, TitleIsKeptAsWrittenAndNotParsed) {
  Deck deck = parseDeck("L1 Title .include With Cards\nr1 a 0 1\n.tran 1p 1n\n.end\n", path);
  EXPECT_EQ(deck.title, "L1 Title .include With Cards");
  EXPECT_EQ(deck.resistors.size(), 1u);
}

TEST(DeckLines, CommentsAndBlankLinesAreSkipped) {
  Deck deck = parse(deckText("* a comment\n"
                             "\n"
                             "   * an indented comment\n"
                             "r1 a 0 1k $ ohms\n"
                             "c1 a 0 1p ; farads\n"
                             "\t\n"));
  ASSERT_EQ(deck.resistors.size(), 1u);
  ASSERT_EQ(deck.capacitors.size(), 1u);
  EXPECT_EQ(deck.resistors[0].ohms, 1e3);
  EXPECT_EQ(deck.resistors[0].line, 5);
  EXPECT_EQ(deck.capacitors[0].farads, 1e-12);
  EXPECT_EQ(deck.capacitors[0].line, 6);
}

TEST(DeckLines, ContinuationKeepsTheFirstLine) {
  Deck deck = parse(deckText("r1 a\n"
                             "* between\n"
                             "+ 0\n"
                             "+ 2k\n"));
  ASSERT_EQ(deck.resistors.size(), 1u);
  EXPECT_EQ(deck.resistors[0].b, "0");
  EXPECT_EQ(deck.resistors[0].ohms, 2e3);
  EXPECT_EQ(deck.resistors[0].line, 2);
}

TEST(DeckLines, NamesAreLowerCase) {
  Deck deck = parse(deckText("R1 Node_A 0 1K\n"));
  ASSERT_EQ(deck.resistors.size(), 1u);
  EXPECT_EQ(deck.resistors[0].name, "r1");
  EXPECT_EQ(deck.resistors[0].a, "node_a");
  EXPECT_EQ(deck.nodes, std::vector<std::string>{"node_a"});
}

TEST(DeckLines, UpperCaseCards) {
  Deck deck = parseDeck("title\nR1 A 0 1\n.TRAN 1P 1N\n.END\n", path);
  EXPECT_EQ(deck.stopTime, 1e-9);
  EXPECT_EQ(deck.endLine, 4);
}

TEST(DeckLines, GndIsGround) {
  Deck deck = parse(deckText("c1 a gnd 1p\nr1 GND a 1\n"));
  EXPECT_EQ(deck.capacitors[0].b, "0");
  EXPECT_EQ(deck.resistors[0].a, "0");
  EXPECT_EQ(deck.nodes, std::vector<std::string>{"a"});
}

TEST(DeckLines, CarriageReturnsAreDropped) {
  Deck deck = parseDeck("title\r\nr1 a 0 1k\r\n.tran 1p 1n\r\n.end\r\n", path);
  EXPECT_EQ(deck.title, "title");
  EXPECT_EQ(deck.resistors[0].ohms, 1e3);
}

// a form feed, or a line of carriage returns left by a twice-converted file
TEST(DeckLines, LinesOfOtherWhitespaceAreBlank) {
  Deck deck = parseDeck("title\nr1 a 0 1k\n\f\n \r\r\n\v\nc1 a 0 1f\n.tran 1p 1n\n.end\n", path);
  EXPECT_EQ(deck.resistors.size(), 1u);
  EXPECT_EQ(deck.capacitors.size(), 1u);
}

TEST(DeckLines, TextAfterEndIsIgnored) {
  Deck deck = parseDeck("title\nr1 a 0 1\n.tran 1p 1n\n.end\nl1 a 0 1n\n+ garbage\n.include x\n", path);
  EXPECT_EQ(deck.endLine, 4);
  EXPECT_EQ(deck.resistors.size(), 1u);
}

TEST(DeckLines, NodesInOrderOfFirstUse) {
  Deck deck = parse(deckText("vin in 0 1\n"
                             "c1 b 0 1p\n"
                             "r1 in b 1\n"
                             "r2 b c 1\n"));
  EXPECT_EQ(deck.nodes, (std::vector<std::string>{"in", "b", "c"}));
  EXPECT_EQ(deck.nodeLine, (std::vector<int>{2, 3, 5}));
}

// Resistors and capacitors

TEST(DeckElements, ResistorAndCapacitor) {
  Deck deck = parse(deckText("r1 a b 16.6065281822\nc1 b 0 5.42655744097e-16\n"));
  ASSERT_EQ(deck.resistors.size(), 1u);
  ASSERT_EQ(deck.capacitors.size(), 1u);
  const Resistor& resistor = deck.resistors[0];
  EXPECT_EQ(resistor.name, "r1");
  EXPECT_EQ(resistor.a, "a");
  EXPECT_EQ(resistor.b, "b");
  EXPECT_EQ(resistor.ohms, 16.6065281822);
  EXPECT_EQ(resistor.line, 2);
  const Capacitor& capacitor = deck.capacitors[0];
  EXPECT_EQ(capacitor.name, "c1");
  EXPECT_EQ(capacitor.b, "0");
  EXPECT_EQ(capacitor.farads, 5.42655744097e-16);
  EXPECT_EQ(capacitor.line, 3);
}

TEST(DeckElements, CapacitorBetweenTwoNodesIsRead) {
  Deck deck = parse(deckText("c1 a b 1f\n"));
  EXPECT_EQ(deck.capacitors[0].a, "a");
  EXPECT_EQ(deck.capacitors[0].b, "b");
}

TEST(DeckElements, ZeroCapacitorIsRead) {
  Deck deck = parse(deckText("c1 a 0 0\n"));
  EXPECT_EQ(deck.capacitors[0].farads, 0.0);
}

TEST(DeckElements, ZeroResistorIsRefused) {
  expectRefused(deckText("r3 a b 0 ; // refused\n"), "resistor r3 has value 0");
}

TEST(DeckElements, NegativeResistorIsRefused) {
  expectRefused(deckText("r3 a b -1k ; // refused\n"), "resistor r3 has value -1000");
}

TEST(DeckElements, NegativeCapacitorIsRefused) {
  expectRefused(deckText("c2 a 0 -1f ; // refused\n"), "capacitor c2 has value -1e-15");
}

TEST(DeckElements, ResistorTemperatureCoefficientIsRefused) {
  expectRefused(deckText("r1 a b 1k tc1=0.01 ; // refused\n"), "resistor r1 has the field tc1");
}

TEST(DeckElements, CapacitorMultiplierIsRefused) {
  expectRefused(deckText("c1 a 0 1p m=2 ; // refused\n"), "capacitor c1 has the field m");
}

TEST(DeckElements, ResistorValueKeywordIsRefused) {
  expectRefused(deckText("r1 a b r=1k ; // refused\n"), "resistor r1");
}

TEST(DeckElements, MissingValueIsRefused) {
  expectRefused(deckText("r1 a b ; // refused\n"), "resistor r1 needs two nodes and a value");
}

TEST(DeckElements, GarbledValueIsRefused) {
  expectRefused(deckText("c1 a 0 1..2p ; // refused\n"), "capacitor c1 value '1..2p' is not a number");
}

TEST(DeckElements, BothTerminalsOnOneNodeAreRefused) {
  expectRefused(deckText("r1 a a 1k ; // refused\n"), "resistor r1 has both terminals on node a");
}

TEST(DeckElements, GroundAndGndAreOneNode) {
  expectRefused(deckText("c1 0 gnd 1p ; // refused\n"), "capacitor c1 has both terminals on node 0");
}

TEST(DeckElements, SameNameTwiceIsRefused) {
  expectRefused(deckText("r1 a b 1\n"
                         "r1 b 0 1 ; // refused\n"),
                "resistor r1 is defined twice (first on line 2)");
}

// Voltage sources

TEST(DeckSources, DcWithKeyword) {
  const VoltageSource& source = onlySource(parse(deckText("vdd vdd 0 dc 1.2\nr1 vdd 0 1\n")));
  EXPECT_EQ(source.name, "vdd");
  EXPECT_EQ(source.positive, "vdd");
  EXPECT_EQ(source.negative, "0");
  expectCorners(source.waveform, {0}, {1.2});
}

TEST(DeckSources, DcWithoutKeyword) {
  const VoltageSource& source = onlySource(parse(deckText("v1 a 0 -0.5\nr1 a 0 1\n")));
  expectCorners(source.waveform, {0}, {-0.5});
  EXPECT_EQ(source.line, 2);
}

TEST(DeckSources, PwlForms) {
  for (const char* form : {"pwl(0 0 10p 1)", "pwl (0 0 10p 1)", "PWL( 0 0 10p 1 )", "pwl(0 0, 10p 1)",
                           "pwl(0,0,10p,1)", "pwl 0 0 10p 1", "dc 0 pwl(0 0 10p 1)", "0 pwl(0 0 10p 1)"}) {
    SCOPED_TRACE(form);
    const VoltageSource& source = onlySource(parse(deckText("vin in 0 " + std::string(form) + "\nr1 in 0 1\n")));
    expectCorners(source.waveform, {0, 10e-12}, {0, 1});
  }
}

TEST(DeckSources, PwlAcrossContinuationLines) {
  const VoltageSource& source = onlySource(parse(deckText("vin in 0 pwl(0 0\n"
                                                          "+ 1n 1\n"
                                                          "+ 2n 0.5)\n")));
  expectCorners(source.waveform, {0, 1e-9, 2e-9}, {0, 1, 0.5});
}

TEST(DeckSources, PwlOddCountIsRefused) {
  expectRefused(deckText("vin in 0 pwl(0 0 1n) ; // refused\n"), "odd count of numbers (3)");
}

TEST(DeckSources, PwlWithoutPairIsRefused) {
  expectRefused(deckText("vin in 0 pwl() ; // refused\n"), "pwl has no time and value");
}

TEST(DeckSources, PwlTimeGoingBackwardsIsRefused) {
  expectRefused(deckText("vin in 0 pwl(0 0 3p 1 2p 0) ; // refused\n"), "pwl time 2e-12 goes backwards after 3e-12");
}

TEST(DeckSources, PwlTimeRepeatingIsRefused) {
  expectRefused(deckText("vin in 0 pwl(0 0 1n 1 1n 0) ; // refused\n"), "pwl time 1e-09 repeats");
}

TEST(DeckSources, PwlRepeatKeywordIsRefused) {
  expectRefused(deckText("vin in 0 pwl(0 0 1n 1) r=0 ; // refused\n"), "pwl keyword r= is outside the subset");
}

TEST(DeckSources, PwlDelayKeywordIsRefused) {
  expectRefused(deckText("vin in 0 pwl 0 0 1n 1 td=1n ; // refused\n"), "pwl keyword td= is outside the subset");
}

TEST(DeckSources, PwlWithoutClosingParenthesisIsRefused) {
  expectRefused(deckText("vin in 0 pwl(0 0 1n 1 ; // refused\n"), "has '(' without ')'");
}

TEST(DeckSources, PwlWordThatIsNoNumberIsRefused) {
  expectRefused(deckText("vin in 0 pwl(0 0 1n one) ; // refused\n"), "value 'one' is not a number");
}

TEST(DeckSources, MissingValueIsRefused) {
  expectRefused(deckText("vin in 0 ; // refused\n"), "voltage source vin has no value");
}

TEST(DeckSources, DcKeywordWithoutValueIsRefused) {
  expectRefused(deckText("vin in 0 dc ; // refused\n"), "voltage source vin has DC and no value");
}

TEST(DeckSources, OtherSourceTypesAreRefused) {
  for (const char* type : {"sin(0 1 1g)", "exp(0 1 1n 1n 2n 1n)", "sffm(0 1 1g)", "ac 1", "dc 0 ac 1", "am(1 0 1g 1k)",
                           "trnoise(0 0 0 0)"}) {
    SCOPED_TRACE(type);
    expectRefused(deckText("vin in 0 " + std::string(type) + " ; // refused\n"),
                  "is outside the subset (DC, PWL, PULSE)");
  }
}

TEST(DeckSources, BothTerminalsOnOneNodeAreRefused) {
  expectRefused(deckText("vin in in 1 ; // refused\n"), "voltage source vin has both terminals on node in");
}

// PULSE, against the .tran in seconds so that every corner is exact

TEST(DeckPulse, AllParametersGiven) {
  // v1 v2 td tr tf pw per: rise over [1, 2], high until 5, fall until 7, again from 11
  const VoltageSource& source = onlySource(parse(deckText("vin in 0 pulse(0 1 1 1 2 3 10)\n", ".tran 0.5 15\n")));
  expectCorners(source.waveform, {1, 2, 5, 7, 11, 12, 15}, {0, 1, 1, 0, 0, 1, 1});
}

TEST(DeckPulse, DefaultsFromTran) {
  // tr = tf = tstep, pw = per = tstop: one rise and high until the end
  const VoltageSource& source = onlySource(parse(deckText("vin in 0 pulse(-1 1)\n", ".tran 0.5 10\n")));
  expectCorners(source.waveform, {0, 0.5, 10}, {-1, 1, 1});
}

TEST(DeckPulse, ZeroTakesTheDefault) {
  const VoltageSource& source = onlySource(parse(deckText("vin in 0 pulse(0 1 2 0 0 0 0)\n", ".tran 0.5 10\n")));
  expectCorners(source.waveform, {2, 2.5, 12}, {0, 1, 1});
}

TEST(DeckPulse, WithoutParentheses) {
  const VoltageSource& source = onlySource(parse(deckText("vin in 0 pulse 1 0 0 2\n", ".tran 0.25 4\n")));
  expectCorners(source.waveform, {0, 2, 4}, {1, 0, 0});
}

TEST(DeckPulse, PulseCountStopsTheRepeats) {
  const VoltageSource& source =
      onlySource(parse(deckText("vin in 0 pulse(0 1 0.5 0.25 0.5 1 2 2)\n", ".tran 0.25 10\n")));
  expectCorners(source.waveform, {0.5, 0.75, 1.75, 2.25, 2.5, 2.75, 3.75, 4.25}, {0, 1, 1, 0, 0, 1, 1, 0});
}

TEST(DeckPulse, PulseCountZeroIsUnlimited) {
  const VoltageSource& source = onlySource(parse(deckText("vin in 0 pulse(0 1 0 1 1 1 4 0)\n", ".tran 0.5 6\n")));
  expectCorners(source.waveform, {0, 1, 2, 3, 4, 5, 6}, {0, 1, 1, 0, 0, 1, 1});
}

TEST(DeckPulse, PeriodEqualToThePulseSharesTheCorner) {
  const VoltageSource& source = onlySource(parse(deckText("vin in 0 pulse(0 1 0 1 1 1 3)\n", ".tran 0.5 7\n")));
  expectCorners(source.waveform, {0, 1, 2, 3, 4, 5, 6, 7}, {0, 1, 1, 0, 1, 1, 0, 1});
}

TEST(DeckPulse, DelayBeyondTheStopTimeIsOneCorner) {
  const VoltageSource& source = onlySource(parse(deckText("vin in 0 pulse(0 1 20)\n", ".tran 1 10\n")));
  expectCorners(source.waveform, {20}, {0});
}

TEST(DeckPulse, TranBeforeTheSource) {
  const VoltageSource& source = onlySource(parse("title\n.tran 0.5 10\nvin in 0 pulse(0 1)\n.end\n"));
  expectCorners(source.waveform, {0, 0.5, 10}, {0, 1, 1});
}

TEST(DeckPulse, PicosecondRamp) {
  const VoltageSource& source =
      onlySource(parse(deckText("vin in 0 pulse(0 1.2 10p 50p 50p 1n 2n)\n", ".tran 0.1p 1.2n\n")));
  double td = 10e-12, tr = 50e-12, pw = 1e-9, tf = 50e-12, per = 2e-9;
  std::vector<double> time = {td, td + tr, td + tr + pw, td + tr + pw + tf, td + per};
  std::vector<double> value = {0, 1.2, 1.2, 0, 0};
  ASSERT_EQ(source.waveform.time.size(), time.size());
  for (size_t k = 0; k < time.size(); ++k) {
    EXPECT_DOUBLE_EQ(source.waveform.time[k], time[k]) << k;
    EXPECT_EQ(source.waveform.value[k], value[k]) << k;
  }
}

TEST(DeckPulse, CutPeriodBeforeTheStopTimeIsRefused) {
  // per 2 ends the pulse while it is high; ngspice then jumps back to v1
  expectRefused(deckText("vin in 0 pulse(0 1 0 1 2 1 2) ; // refused\n", ".tran 0.5 10\n"),
                "jumps from 1 to 0 at 2, since per 2 is shorter than tr+pw+tf 4");
}

TEST(DeckPulse, NegativeDelayIsRefused) {
  expectRefused(deckText("vin in 0 pulse(0 1 -1n) ; // refused\n"), "pulse td -1e-09 is negative");
}

TEST(DeckPulse, FractionalPulseCountIsRefused) {
  expectRefused(deckText("vin in 0 pulse(0 1 0 1p 1p 1n 2n 1.5) ; // refused\n"), "np 1.5 is not a whole count");
}

TEST(DeckPulse, OneLevelIsRefused) {
  expectRefused(deckText("vin in 0 pulse(1) ; // refused\n"), "pulse needs v1 and v2");
}

TEST(DeckPulse, NineNumbersAreRefused) {
  expectRefused(deckText("vin in 0 pulse(0 1 0 1p 1p 1n 2n 1 5) ; // refused\n"), "pulse has 9 numbers");
}

TEST(DeckPulse, TooManyPeriodsAreRefused) {
  expectRefused(deckText("vin in 0 pulse(0 1 0 1f 1f 1f 4f) ; // refused\n", ".tran 1p 1\n"), "periods are expanded");
}

// .tran and .end

TEST(DeckTran, StepsAndLines) {
  Deck deck = parse(deckText("r1 a 0 1\n", ".tran 0.1p 1.2n 0 1p\n"));
  EXPECT_EQ(deck.printStep, 0.1e-12);
  EXPECT_EQ(deck.stopTime, 1.2e-9);
  EXPECT_EQ(deck.maxStep, 1e-12);
  EXPECT_EQ(deck.tranLine, 3);
  EXPECT_EQ(deck.endLine, 4);
}

TEST(DeckTran, MaxStepIsZeroWhenNotGiven) {
  Deck deck = parse(deckText("r1 a 0 1\n", ".tran 1p 1n 0\n"));
  EXPECT_EQ(deck.maxStep, 0.0);
}

TEST(DeckTran, UicIsRefused) {
  expectRefused(deckText("r1 a 0 1\n", ".tran 1p 1n uic ; // refused\n"), ".tran uic is outside the subset");
}

TEST(DeckTran, StartOtherThanZeroIsRefused) {
  expectRefused(deckText("r1 a 0 1\n", ".tran 1p 1n 0.5n ; // refused\n"), ".tran tstart 5e-10 is not 0");
}

TEST(DeckTran, ZeroStopIsRefused) {
  expectRefused(deckText("r1 a 0 1\n", ".tran 1p 0 ; // refused\n"), ".tran tstop 0 is not positive");
}

TEST(DeckTran, NegativeStepIsRefused) {
  expectRefused(deckText("r1 a 0 1\n", ".tran -1p 1n ; // refused\n"), ".tran tstep -1e-12 is not positive");
}

TEST(DeckTran, StopAloneIsRefused) {
  expectRefused(deckText("r1 a 0 1\n", ".tran 1n ; // refused\n"), ".tran needs tstep and tstop");
}

TEST(DeckTran, SecondTranIsRefused) {
  expectRefused(deckText("r1 a 0 1\n.tran 1p 1n\n", ".tran 1p 2n ; // refused\n"),
                "second .tran (the first is on line 3)");
}

TEST(DeckTran, MissingTranIsRefusedAtEnd) {
  expectRefused("title\nr1 a 0 1\n.end ; // refused\n", "deck has no .tran");
}

TEST(DeckEnd, MissingEndIsRefusedAtTheLastLine) {
  expectRefused("title\nr1 a 0 1\n.tran 1p 1n\nc1 a 0 1p ; // refused\n", "deck ends without .end");
}

TEST(DeckEnd, MissingEndAfterCommentIsRefusedAtTheLastLine) {
  expectRefused("title\nr1 a 0 1\n.tran 1p 1n\n* the last line ; // refused\n", "deck ends without .end");
}

TEST(DeckEnd, EmptyTextIsRefused) {
  try {
    parse("");
    ADD_FAILURE() << "read an empty deck";
  } catch (const DeckError& error) {
    EXPECT_EQ(std::string(error.what()), "inline.sp:0: deck is empty");
  }
}

TEST(DeckEnd, TitleAloneIsRefused) {
  expectRefused("title ; // refused\n", "deck ends without .end");
}

// Cards outside the subset

class DeckOutsideSubset : public testing::TestWithParam<const char*> {};

TEST_P(DeckOutsideSubset, IsRefusedWithItsLine) {
  std::string card = GetParam();
  std::string first = card.substr(0, card.find(' '));
  for (char& c : first)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  expectRefused(deckText("r1 a 0 1\n" + card + " ; // refused\n"),
                first + " is outside the subset (R, C, V, X, .subckt, .tran, .end)");
}

INSTANTIATE_TEST_SUITE_P(Elements, DeckOutsideSubset,
                         testing::Values("L1 a 0 1n", "I1 a 0 1m", "E1 a 0 b 0 2", "F1 a 0 v1 2", "G1 a 0 b 0 1m",
                                         "H1 a 0 v1 1k", "D1 a 0 dmod", "M1 d g s b nmos", "Q1 c b e npn",
                                         "B1 a 0 v=1", "K1 l1 l2 0.5", "T1 a 0 b 0 z0=50", "S1 a 0 b 0 sw",
                                         "W1 a 0 v1 sw", "U1 a b 0 umod", "A1 a b amod", "J1 d g s jmod",
                                         "Z1 d g s zmod", "O1 a 0 b 0 lmod", "P1 a b 0 c d 0 pmod", "Y1 a 0 y"));

INSTANTIATE_TEST_SUITE_P(DotCards, DeckOutsideSubset,
                         testing::Values(".include other.sp", ".lib models.lib tt", ".param r=1k",
                                         ".options reltol=1e-6",
                                         ".meas tran t50 when v(a)=0.5", ".control", ".endc", ".ic v(a)=0",
                                         ".nodeset v(a)=0", ".print tran v(a)", ".save v(a)", ".op", ".ac dec 10 1 1g",
                                         ".dc v1 0 1 0.1", ".global vdd", ".model rmod r", ".func f(x) x",
                                         ".temp 25", ".four 1g v(a)", ".csparam x=1", ".unknown"));

TEST(DeckOutsideSubsetLines, ContinuationWithNothingBeforeIsRefused) {
  expectRefused("title\n+ r1 a 0 1 ; // refused\n.tran 1p 1n\n.end\n", "continuation line + with nothing before it");
}

// Subcircuits

TEST(DeckSubckt, InstanceNodesAndNames) {
  Deck deck = parse(deckText("vin in 0 1\n"
                             ".subckt wire p q\n"
                             "r1 p mid 10\n"
                             "c1 mid 0 1f\n"
                             "r2 mid q 20\n"
                             ".ends wire\n"
                             "x1 in out wire\n"
                             "c9 out gnd 2f\n"));
  ASSERT_EQ(deck.resistors.size(), 2u);
  EXPECT_EQ(deck.resistors[0].name, "x1.r1");
  EXPECT_EQ(deck.resistors[0].a, "in");
  EXPECT_EQ(deck.resistors[0].b, "x1.mid");
  EXPECT_EQ(deck.resistors[0].line, 4);
  EXPECT_EQ(deck.resistors[1].b, "out");
  ASSERT_EQ(deck.capacitors.size(), 2u);
  EXPECT_EQ(deck.capacitors[0].name, "x1.c1");
  EXPECT_EQ(deck.capacitors[0].b, "0");
  EXPECT_EQ(deck.capacitors[1].name, "c9");
  EXPECT_EQ(deck.nodes, (std::vector<std::string>{"in", "x1.mid", "out"}));
  EXPECT_EQ(deck.nodeLine, (std::vector<int>{2, 4, 6}));
}

TEST(DeckSubckt, NestedInstancesDefinedAfterUse) {
  Deck deck = parse(deckText("x1 in out outer\n"
                             ".subckt outer a b\n"
                             "x2 a m inner\n"
                             "r3 m b 1k\n"
                             ".ends outer\n"
                             ".subckt inner p q\n"
                             "r1 p mid 1k\n"
                             "r2 mid q 1k\n"
                             ".ends\n"
                             "vin in 0 1\n"));
  ASSERT_EQ(deck.resistors.size(), 3u);
  EXPECT_EQ(deck.resistors[0].name, "x1.x2.r1");
  EXPECT_EQ(deck.resistors[0].a, "in");
  EXPECT_EQ(deck.resistors[0].b, "x1.x2.mid");
  EXPECT_EQ(deck.resistors[1].b, "x1.m");
  EXPECT_EQ(deck.resistors[2].name, "x1.r3");
  EXPECT_EQ(deck.resistors[2].b, "out");
  EXPECT_EQ(deck.nodes, (std::vector<std::string>{"in", "x1.x2.mid", "x1.m", "out"}));
  EXPECT_EQ(deck.nodeLine, (std::vector<int>{8, 8, 9, 5}));
}

TEST(DeckSubckt, TwoInstancesOfOneSubckt) {
  Deck deck = parse(deckText(".subckt seg a b\nr1 a b 5\n.ends\nx1 in m seg\nx2 m out seg\n"));
  ASSERT_EQ(deck.resistors.size(), 2u);
  EXPECT_EQ(deck.resistors[0].name, "x1.r1");
  EXPECT_EQ(deck.resistors[1].name, "x2.r1");
  EXPECT_EQ(deck.resistors[1].a, "m");
  EXPECT_EQ(deck.resistors[0].line, 3);
  EXPECT_EQ(deck.resistors[1].line, 3);
}

TEST(DeckSubckt, SourceInsideInstance) {
  Deck deck = parse(deckText(".subckt drv out\nv1 out 0 pwl(0 0 1n 1)\n.ends\nx1 in drv\nr1 in 0 1\n"));
  const VoltageSource& source = onlySource(deck);
  EXPECT_EQ(source.name, "x1.v1");
  EXPECT_EQ(source.positive, "in");
  EXPECT_EQ(source.line, 3);
}

TEST(DeckSubckt, UnusedSubcktIsFine) {
  Deck deck = parse(deckText(".subckt spare a\nc1 a 0 1f\n.ends\nr1 a 0 1\n"));
  EXPECT_EQ(deck.capacitors.size(), 0u);
  EXPECT_EQ(deck.resistors.size(), 1u);
}

TEST(DeckSubckt, PortsOnContinuationLines) {
  Deck deck = parse(deckText(".subckt w\n+ a\n+ b\nr1 a b 1\n.ends w\nx1 p q w\n"));
  EXPECT_EQ(deck.resistors[0].a, "p");
  EXPECT_EQ(deck.resistors[0].b, "q");
}

TEST(DeckSubckt, PortOnGroundStaysGround) {
  Deck deck = parse(deckText(".subckt w a b\nr1 a b 1\n.ends\nx1 p 0 w\n"));
  EXPECT_EQ(deck.resistors[0].b, "0");
  EXPECT_EQ(deck.nodes, std::vector<std::string>{"p"});
}

TEST(DeckSubckt, UnknownSubcktIsRefused) {
  expectRefused(deckText("x1 a b foo ; // refused\n"), "unknown subckt foo");
}

TEST(DeckSubckt, UnknownSubcktInsideSubcktIsRefused) {
  expectRefused(deckText(".subckt w a\nx2 a foo ; // refused\n.ends\n"), "unknown subckt foo");
}

TEST(DeckSubckt, PortCountThatDiffersIsRefused) {
  expectRefused(deckText(".subckt w a b\nr1 a b 1\n.ends\nx1 a w ; // refused\n"),
                "instance x1 has 1 nodes but subckt w has 2 ports");
}

TEST(DeckSubckt, DefinedTwiceIsRefused) {
  expectRefused(deckText(".subckt w a b\nr1 a b 1\n.ends\n.subckt w a b ; // refused\nr1 a b 2\n.ends\n"),
                "subckt w is defined twice (first on line 2)");
}

TEST(DeckSubckt, EndsWithoutSubcktIsRefused) {
  expectRefused(deckText("r1 a 0 1\n.ends ; // refused\n"), ".ends without .subckt");
}

TEST(DeckSubckt, SubcktWithoutEndsIsRefused) {
  expectRefused(deckText(".subckt w a b ; // refused\nr1 a b 1\n"), "subckt w has no .ends");
}

TEST(DeckSubckt, EndsOfAnotherNameIsRefused) {
  expectRefused(deckText(".subckt w a b\nr1 a b 1\n.ends v ; // refused\n"), ".ends v does not close subckt w");
}

TEST(DeckSubckt, DefinitionInsideSubcktIsRefused) {
  expectRefused(deckText(".subckt w a b\n.subckt v c ; // refused\n.ends\n.ends\n"),
                ".subckt inside subckt w is outside the subset");
}

TEST(DeckSubckt, DirectRecursionIsRefused) {
  expectRefused(deckText(".subckt w a b\nr1 a b 1\nx1 a b w ; // refused\n.ends\nx0 p q w\n"),
                "subckt w instantiates itself (w -> w)");
}

TEST(DeckSubckt, IndirectRecursionIsRefused) {
  expectRefused(deckText(".subckt u a\nxv a v\n.ends\n"
                         ".subckt v a\nxw a w\n.ends\n"
                         ".subckt w a\nxu a u ; // refused\n.ends\n"),
                "subckt u instantiates itself (u -> v -> w -> u)");
}

TEST(DeckSubckt, ParamsOnSubcktAreRefused) {
  expectRefused(deckText(".subckt w a b params: r=1k ; // refused\nr1 a b 1\n.ends\n"),
                "params: on subckt w are outside the subset");
}

TEST(DeckSubckt, ParamsOnInstanceAreRefused) {
  expectRefused(deckText(".subckt w a b\nr1 a b 1\n.ends\nx1 p q w params: r=2k ; // refused\n"),
                "params: on instance x1 are outside the subset");
}

TEST(DeckSubckt, ParameterWithoutParamsKeywordIsRefused) {
  expectRefused(deckText(".subckt w a b\nr1 a b 1\n.ends\nx1 p q w r=2k ; // refused\n"),
                "params: on instance x1 are outside the subset");
}

TEST(DeckSubckt, PortListedTwiceIsRefused) {
  expectRefused(deckText(".subckt w a a ; // refused\n.ends\n"), "port a of subckt w is listed twice");
}

TEST(DeckSubckt, InstanceJoiningBothEndsIsRefusedInTheBody) {
  expectRefused(deckText(".subckt w a b\nr1 a b 1 ; // refused\n.ends\nx1 n n w\n"),
                "resistor x1.r1 has both terminals on node n");
}

TEST(DeckSubckt, TranInsideSubcktIsRefusedAtTheSubckt) {
  expectRefused(deckText(".subckt w a b ; // refused\n.tran 1p 1n\n.ends\n"),
                "subckt w has no .ends before the .tran on line 3");
}

// Files

TEST(DeckFile, MissingFileIsRefusedWithItsPath) {
  std::string missing = testing::TempDir() + "no_such_deck.sp";
  try {
    readDeck(missing);
    ADD_FAILURE() << "read a missing file";
  } catch (const DeckError& error) {
    EXPECT_EQ(error.file(), missing);
    EXPECT_EQ(error.line(), 0);
    EXPECT_EQ(std::string(error.what()).rfind(missing + ":0: cannot read", 0), 0u) << error.what();
  }
}

TEST(DeckFile, FileIsReadWithItsPath) {
  std::string file = testing::TempDir() + "sim_deck_test_ramp.sp";
  {
    std::ofstream out(file);
    out << "ramp\nvin in 0 pwl(0 0 10p 1)\nr1 in 0 1k\n.tran 1p 1n\n.end\n";
  }
  Deck deck = readDeck(file);
  std::remove(file.c_str());
  EXPECT_EQ(deck.path, file);
  EXPECT_EQ(deck.title, "ramp");
  EXPECT_EQ(deck.resistors.size(), 1u);
}

TEST(DeckFile, TruncatedFileIsRefusedAtItsLastLine) {
  std::string file = testing::TempDir() + "sim_deck_test_truncated.sp";
  {
    std::ofstream out(file);
    out << "ramp\nvin in 0 pwl(0 0 10p 1)\nr1 in 0 1k\n.tran 1p 1n\n";
  }
  try {
    readDeck(file);
    ADD_FAILURE() << "read a truncated file";
  } catch (const DeckError& error) {
    EXPECT_EQ(std::string(error.what()), file + ":4: deck ends without .end");
  }
  std::remove(file.c_str());
}

// A case net as the solver reads it

TEST(DeckCase, Star5cUnderRamp) {
  std::string casePath = std::string(UBTAU_SOURCE_DIR) + "/tests/cases/star_5_c.sp";
  std::ifstream in(casePath);
  ASSERT_TRUE(in) << "cannot read " << casePath;
  std::ostringstream subckt;
  subckt << in.rdbuf();
  std::string head = "* solver deck of star_5_c under ramp10\n" + subckt.str();
  int caseLines = static_cast<int>(std::count(head.begin(), head.end(), '\n'));
  std::string text = head +
                     "vin in 0 pwl(0 0 10p 1)\n"
                     "xnet in t_s1_d t_s2_clk t_s3_clk star_5_c\n"
                     ".tran 0.1p 1.2n\n"
                     ".end\n";

  Deck deck = parseDeck(text, "star_5_c_ramp10.sp");
  ASSERT_EQ(deck.resistors.size(), 4u);
  ASSERT_EQ(deck.capacitors.size(), 5u);
  const VoltageSource& source = onlySource(deck);
  EXPECT_EQ(source.line, caseLines + 1);
  expectCorners(source.waveform, {0, 10e-12}, {0, 1});

  EXPECT_EQ(deck.resistors[0].name, "xnet.r1");
  EXPECT_EQ(deck.resistors[0].a, "in");
  EXPECT_EQ(deck.resistors[0].b, "xnet.star_5_c_1");
  EXPECT_EQ(deck.resistors[0].ohms, 16.6065281822);
  EXPECT_EQ(deck.resistors[1].b, "t_s1_d");
  EXPECT_EQ(deck.resistors[2].b, "t_s2_clk");
  EXPECT_EQ(deck.resistors[3].name, "xnet.r4");
  EXPECT_EQ(deck.resistors[3].b, "t_s3_clk");
  EXPECT_EQ(deck.resistors[3].ohms, 23.2081644901);
  EXPECT_EQ(deck.capacitors[0].name, "xnet.c0");
  EXPECT_EQ(deck.capacitors[0].a, "in");
  EXPECT_EQ(deck.capacitors[0].b, "0");
  EXPECT_EQ(deck.capacitors[0].farads, 5.42655744097e-16);
  EXPECT_EQ(deck.capacitors[4].a, "t_s3_clk");
  EXPECT_EQ(deck.capacitors[4].farads, 4.89875379099e-16);

  EXPECT_EQ(deck.nodes, (std::vector<std::string>{"in", "xnet.star_5_c_1", "t_s1_d", "t_s2_clk", "t_s3_clk"}));
  EXPECT_EQ(deck.stopTime, 1.2e-9);
  EXPECT_EQ(deck.printStep, 0.1e-12);
}
