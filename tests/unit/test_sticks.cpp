#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include "error.h"
#include "model.h"
#include "rules.h"
#include "sticks.h"

using namespace anstick;

namespace {

std::string source(const std::string& relative) { return std::string(ANSTICK_SOURCE_DIR) + "/" + relative; }

RuleTable default_rules() { return RuleTable::read(source("rules/sky130.rules"), false); }

void expect_error(const std::function<void()>& run, const std::string& file, int line, const std::string& field) {
    try {
        run();
        FAIL() << "no error raised";
    } catch (const InputError& error) {
        EXPECT_EQ(error.file(), file);
        EXPECT_EQ(error.line(), line);
        EXPECT_EQ(error.field(), field);
    }
}

}  // namespace

TEST(Sticks, ReadsTheDelayCell) {
    StickCell cell = read_sticks(source("cells/ans_delay_1/ans_delay_1.stk"));
    EXPECT_EQ(cell.name, "ans_delay_1");
    EXPECT_EQ(cell.devices.size(), 24u);
    EXPECT_EQ(cell.pins.size(), 2u);
}

TEST(Sticks, GarbledLineNamesFileLineAndField) {
    std::string file = source("tests/cases/garbled_line.stk");
    expect_error([&] { read_sticks(file); }, file, 4, "w");
}

TEST(Sticks, UnknownFieldNamesFileLineAndField) {
    std::string file = source("tests/cases/unknown_field.stk");
    expect_error([&] { read_sticks(file); }, file, 3, "depth");
}

TEST(Sticks, MissingFileFails) {
    std::string file = source("tests/cases/no_such_cell.stk");
    expect_error([&] { read_sticks(file); }, file, 0, "file");
}

TEST(Sticks, OpenNetIsReportedWithItsLine) {
    std::string file = source("tests/cases/open_net.stk");
    RuleTable rules = default_rules();
    StickCell cell = read_sticks(file);
    try {
        Model model(cell, rules);
        FAIL() << "no open reported";
    } catch (const InputError& error) {
        EXPECT_EQ(error.line(), 10);
        EXPECT_EQ(error.field(), "net");
        EXPECT_NE(std::string(error.what()).find("open: net n1 is drawn in 2 unjoined pieces"), std::string::npos)
            << error.what();
    }
}

namespace {

// the sticks of ans_trimdelay_1 without the poly contact of T0, and the lines of the T0 pin and wire
struct WithoutTrimContact {
    std::string file = source("cells/ans_trimdelay_1/ans_trimdelay_1.stk");
    std::string text;
    int pin_line = 0;
    int wire_line = 0;
    int dropped = 0;

    WithoutTrimContact() {
        std::ifstream in(file);
        std::string line;
        int number = 0;
        while (std::getline(in, line)) {
            std::istringstream fields(line);
            std::string element, name, kind, net;
            fields >> element >> name >> kind >> net;
            if (element == "contact" && kind == "poly" && net == "T0") {
                ++dropped;
                continue;
            }
            ++number;
            if (element == "pin" && name == "T0") pin_line = number;
            if (element == "wire" && name == "poly" && kind == "T0") wire_line = number;
            text += line + "\n";
        }
    }
};

}  // namespace

TEST(Sticks, TrimGateWithoutItsContactIsRefusedAtItsWire) {
    WithoutTrimContact sticks;
    ASSERT_EQ(sticks.dropped, 1);
    ASSERT_GT(sticks.wire_line, 0);
    try {
        RuleTable rules = default_rules();
        Model model(parse_sticks(sticks.text, sticks.file), rules);
        FAIL() << "the cell was read without the T0 contact";
    } catch (const InputError& error) {
        EXPECT_EQ(error.line(), sticks.wire_line);
        EXPECT_EQ(error.field(), "points");
        EXPECT_NE(std::string(error.what()).find("touches nothing on poly"), std::string::npos) << error.what();
    }
}

// listed miss: the reader stops at the T0 poly wire whose end now touches nothing, so the open report itself
// is never reached (signoff/pending plan:miss:trim_gate_open_report)
TEST(ListedMiss, TrimGateWithoutItsContactIsAnOpen) {
    WithoutTrimContact sticks;
    ASSERT_EQ(sticks.dropped, 1);
    ASSERT_GT(sticks.pin_line, 0);
    RuleTable rules = default_rules();
    StickCell cell = parse_sticks(sticks.text, sticks.file);
    try {
        Model model(cell, rules);
        FAIL() << "no open reported";
    } catch (const InputError& error) {
        EXPECT_EQ(error.line(), sticks.pin_line);
        EXPECT_EQ(error.field(), "net");
        EXPECT_NE(std::string(error.what()).find("open: net T0 is drawn in 2 unjoined pieces"), std::string::npos)
            << error.what();
    }
}

TEST(Sticks, UnknownElementAndMissingFields) {
    expect_error([] { parse_sticks("cell c sites\nvia v1 at 1 1\n", "inline"); }, "inline", 2, "element");
    expect_error([] { parse_sticks("cell c sites\ndevice m1 nfet_01v8 w=0.42 g=A s=B d=C at 1 1\n", "inline"); },
                 "inline", 2, "l");
    expect_error([] { parse_sticks("cell c sites\ncontact c1 ndiff n at 1\n", "inline"); }, "inline", 2, "at.y");
    expect_error([] { parse_sticks("cell c sites\nwire li1 n 1 1 2 2\n", "inline"); }, "inline", 2, "point 2");
    expect_error([] { parse_sticks("cell c sites\npin A input li1 at 1 1 y=0.851\n", "inline"); }, "inline", 2, "y");
    expect_error([] { parse_sticks("device m1 nfet_01v8 w=0.42 l=0.15 g=A s=B d=C at 1 1\n", "inline"); }, "inline", 1,
                 "element");
}

TEST(Sticks, HighVtPfetsAreReadAndNotMixedWithStandardOnes) {
    const std::string hvt = "device mp1 pfet_01v8_hvt w=0.42 l=0.15 g=A s=VPWR d=Y at 1 7\n";
    const std::string standard = "device mp2 pfet_01v8 w=0.42 l=0.15 g=A s=VPWR d=Y at 3 7\n";
    StickCell cell = parse_sticks("cell c sites\n" + hvt, "inline");
    ASSERT_EQ(cell.devices.size(), 1u);
    EXPECT_TRUE(cell.devices[0].is_pfet());
    EXPECT_TRUE(cell.devices[0].is_hvt());
    // either order: the second pfet is the one refused
    expect_error([&] { parse_sticks("cell c sites\n" + hvt + standard, "inline"); }, "inline", 3, "model");
    expect_error([&] { parse_sticks("cell c sites\n" + standard + hvt, "inline"); }, "inline", 3, "model");
    // an nfet beside a high-Vt pfet is not a mix
    parse_sticks("cell c sites\n" + hvt + "device mn1 nfet_01v8 w=0.42 l=0.15 g=A s=VGND d=Y at 1 2\n", "inline");
    expect_error([] { parse_sticks("cell c sites\ndevice m1 pfet_01v8_lvt w=0.42 l=0.15 g=A s=B d=C at 1 1\n", "inline"); },
                 "inline", 2, "model");
}

namespace {

void expect_model_error(const std::string& text, int line, const std::string& field) {
    RuleTable rules = default_rules();
    StickCell cell = parse_sticks(text, "inline");
    expect_error([&] { Model model(cell, rules); }, "inline", line, field);
}

const std::string kStackHead = "cell c sites\ncontact c1 ndiff VGND at 2 2\n";

}  // namespace

TEST(Series, DeviceWithoutNeighbourNamesItsLine) {
    expect_model_error(kStackHead + "device m1 nfet_01v8 w=0.65 l=0.15 g=A s=VGND d=x at 3 2\n", 3, "at");
}

TEST(Series, FacingTerminalsOnDifferentNetsNameTheSecondDevice) {
    expect_model_error(kStackHead +
                           "device m1 nfet_01v8 w=0.65 l=0.15 g=A s=VGND d=x at 3 2\n"
                           "device m2 nfet_01v8 w=0.65 l=0.15 g=B s=z d=Y at 4 2\n"
                           "contact c2 ndiff Y at 5 2\n",
                       4, "s");
}

TEST(Series, DevicesOfTwoTypesDoNotShareDiffusion) {
    expect_model_error(kStackHead +
                           "device m1 nfet_01v8 w=0.65 l=0.15 g=A s=VGND d=x at 3 2\n"
                           "device m2 pfet_01v8 w=0.65 l=0.15 g=B s=x d=Y at 4 2\n"
                           "contact c2 pdiff Y at 5 2\n",
                       3, "at");
}

TEST(Series, LastDeviceMustEndOnItsOtherTerminal) {
    expect_model_error(kStackHead +
                           "device m1 nfet_01v8 w=0.65 l=0.15 g=A s=VGND d=x at 3 2\n"
                           "device m2 nfet_01v8 w=0.65 l=0.15 g=B s=x d=Y at 4 2\n"
                           "contact c2 ndiff Z at 5 2\n",
                       4, "d");
}

TEST(Sticks, NamesAreUnique) {
    expect_error([] { parse_sticks("cell c sites\ncontact a ndiff n at 1 1\ncontact a ndiff n at 3 1\n", "inline"); },
                 "inline", 3, "name");
}

TEST(Sticks, AlignExpressions) {
    StickCell cell = parse_sticks("cell c sites\nalign y(A) + y(Y) = pitch\nalign x(B) - x(A) >= 0.5\n", "inline");
    ASSERT_EQ(cell.aligns.size(), 2u);
    EXPECT_EQ(cell.aligns[0].constant, 544);
    EXPECT_EQ(cell.aligns[1].relation, ">=");
    EXPECT_EQ(cell.aligns[1].terms[1].sign, -1);
    expect_error([] { parse_sticks("cell c sites\nalign x(A) + y(B) = 1\n", "inline"); }, "inline", 2, "expression");
}
