#include <algorithm>
#include <gtest/gtest.h>

#include <sstream>
#include <string>

#include "error.h"
#include "graph.h"
#include "mag.h"
#include "model.h"
#include "solve.h"

using namespace anstick;

namespace {

std::string source(const std::string& relative) { return std::string(ANSTICK_SOURCE_DIR) + "/" + relative; }

const RuleTable& table(bool relaxed) {
    static RuleTable plain = RuleTable::read(source("rules/sky130.rules"), false);
    static RuleTable wide = RuleTable::read(source("rules/sky130.rules"), true);
    return relaxed ? wide : plain;
}

std::string inverter(const std::string& pfet, const std::string& width) {
    return "cell inv sites\n"
           "contact cn0 ndiff VGND at 1 2\n"
           "device mn nfet_01v8 w=0.42 l=0.15 g=A s=VGND d=Y at 2 2\n"
           "contact cny ndiff Y at 3 2\n"
           "contact cp0 pdiff VPWR at 1 6\n"
           "device mp " + pfet + " w=" + width + " l=0.15 g=A s=VPWR d=Y at 2 6\n"
           "contact cpy pdiff Y at 3 6\n"
           "wire poly A 2 2 2 6\n"
           "contact pa poly A at 0 4\n"
           "wire poly A 0 4 2 4\n"
           "wire li1 Y 3 2 3 6\n"
           "pin Y output li1 at 3 4\n"
           "wire li1 VGND 1 2 1 0\n"
           "wire li1 VPWR 1 6 1 7\n";
}

struct Compacted {
    Model model;
    Search search;
    Placement placement;
};

Compacted compact_text(const std::string& text, bool relaxed = false) {
    Model model(parse_sticks(text, "inline"), table(relaxed));
    Search search = branch_and_bound(build_instance(model), 10000);
    Placement placement{search.x, search.y, (search.optimum + 91) / 92 * 92};
    return {model, search, placement};
}

const Object& named(const Model& model, const std::string& name) {
    for (const auto& o : model.objects())
        if (o.name == name) return o;
    throw std::runtime_error("no object " + name);
}

const Arc* find_arc(const Model& model, Axis axis, int from, int to, const std::string& rule) {
    for (const auto& arc : model.arcs(axis))
        if (arc.from == from && arc.to == to && arc.rule == rule) return &arc;
    return nullptr;
}

std::string hvtp_hint(const Model& model, const Placement& placement) {
    std::istringstream lines(write_mag(model, placement));
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind("string MASKHINTS_HVTP ", 0) == 0) return line;
    return "";
}

bool infeasible(const std::string& text, bool relaxed, std::string& message) {
    try {
        compact_text(text, relaxed);
        return false;
    } catch (const InfeasibleError& error) {
        message = error.what();
        return true;
    }
}

}  // namespace

TEST(Collar, EveryPfetGateKeepsHvtp4FromTheCollarAndBothSides) {
    Model model(parse_sticks(inverter("pfet_01v8", "0.63"), "inline"), table(false));
    const int collar = model.collar_node();
    ASSERT_GE(collar, 0);
    const Object& mp = named(model, "mp");
    const Coord space = table(false).get("hvtp.4");
    ASSERT_EQ(space, 36);

    const Arc* below = find_arc(model, Axis::Y, mp.y_node, collar, "hvtp.4");
    ASSERT_NE(below, nullptr);
    EXPECT_EQ(below->weight, 63 + space);
    const Arc* left = find_arc(model, Axis::X, Model::kSource, mp.x_node, "hvtp.4 to the cell side");
    const Arc* right = find_arc(model, Axis::X, mp.x_node, Model::kSink, "hvtp.4 to the cell side");
    ASSERT_NE(left, nullptr);
    ASSERT_NE(right, nullptr);
    EXPECT_EQ(left->weight, 15 + space);
    EXPECT_EQ(right->weight, 15 + space);
    const Arc* highest = find_arc(model, Axis::Y, collar, Model::kSource, "hvtp.1");
    ASSERT_NE(highest, nullptr);
    EXPECT_EQ(highest->weight, table(false).get("hvtp.1") - 544);

    // the nfet gets none of these
    const Object& mn = named(model, "mn");
    EXPECT_EQ(find_arc(model, Axis::Y, mn.y_node, collar, "hvtp.4"), nullptr);
    EXPECT_EQ(find_arc(model, Axis::X, Model::kSource, mn.x_node, "hvtp.4 to the cell side"), nullptr);
}

TEST(Collar, CompactedGateEndsHvtp4BelowTheDrawnCollar) {
    Compacted cell = compact_text(inverter("pfet_01v8", "0.63"));
    const Coord bottom = cell.placement.y[cell.model.collar_node()];
    const Coord gate_top = cell.placement.y[named(cell.model, "mp").y_node] + 63;
    EXPECT_GE(bottom - gate_top, 36);
    EXPECT_LE(bottom, 544 - 76);
    EXPECT_EQ(hvtp_hint(cell.model, cell.placement),
              "string MASKHINTS_HVTP 0 " + std::to_string(bottom) + " " + std::to_string(cell.placement.width) + " 544");
}

// p diffusion starts at 1.485 um, so a finger ends hvtp.4 under a collar at 2.34 um at 0.675 um (0.635 relaxed)
TEST(Collar, WidestFingerFitsAndOneStepWiderDoesNot) {
    std::string message;
    EXPECT_FALSE(infeasible(inverter("pfet_01v8", "0.67"), false, message)) << message;
    EXPECT_TRUE(infeasible(inverter("pfet_01v8", "0.68"), false, message));
    EXPECT_NE(message.find("hvtp.4"), std::string::npos) << message;
    EXPECT_NE(message.find("hvtp.1"), std::string::npos) << message;
}

TEST(Collar, RelaxedTableTakesFingersUpTo0635) {
    std::string message;
    EXPECT_FALSE(infeasible(inverter("pfet_01v8", "0.63"), true, message)) << message;
    EXPECT_TRUE(infeasible(inverter("pfet_01v8", "0.64"), true, message));
    EXPECT_NE(message.find("hvtp.4"), std::string::npos) << message;
}

TEST(Collar, HighVtCellKeepsTheKitBand) {
    Compacted cell = compact_text(inverter("pfet_01v8_hvt", "1.00"));
    EXPECT_EQ(cell.model.collar_node(), -1);
    for (Axis axis : {Axis::X, Axis::Y})
        for (const auto& arc : cell.model.arcs(axis)) EXPECT_EQ(arc.rule.find("hvtp"), std::string::npos) << arc.rule;
    EXPECT_EQ(hvtp_hint(cell.model, cell.placement),
              "string MASKHINTS_HVTP 0 250 " + std::to_string(cell.placement.width) + " 544");
}

TEST(Collar, TapKeepsTheKitTapBand) {
    StickCell tap = read_sticks(source("cells/ans_tap_1/ans_tap_1.stk"));
    Model model(tap, table(false));
    EXPECT_EQ(model.collar_node(), -1);
    Search search = branch_and_bound(build_instance(model), 1000);
    Placement placement{search.x, search.y, 92};
    EXPECT_EQ(hvtp_hint(model, placement), "string MASKHINTS_HVTP 0 250 92 544");
}

TEST(Collar, LineStagesHoldEveryGateUnderTheCollar) {
    for (const std::string cell : {"ans_delay_1", "ans_trimdelay_1"}) {
        StickCell sticks = read_sticks(source("cells/" + cell + "/" + cell + ".stk"));
        const int pfets = std::count_if(sticks.devices.begin(), sticks.devices.end(),
                                        [](const Device& device) { return device.is_pfet(); });
        Model model(sticks, table(false));
        ASSERT_GE(model.collar_node(), 0) << cell;
        Search search = branch_and_bound(build_instance(model), 200000);
        ASSERT_TRUE(search.proven) << cell;
        Placement placement{search.x, search.y, (search.optimum + 91) / 92 * 92};
        const Coord bottom = placement.y[model.collar_node()];
        int gates = 0;
        for (const auto& shape : place_shapes(model, placement)) {
            if (shape.shape->layer != Layer::PGate) continue;
            ++gates;
            EXPECT_GE(bottom - shape.rect.y2, 36) << cell << " " << model.objects()[shape.object].name;
            EXPECT_GE(shape.rect.x1, 36) << cell;
            EXPECT_GE(placement.width - shape.rect.x2, 36) << cell;
        }
        EXPECT_EQ(pfets, 10) << cell;
        EXPECT_EQ(gates, pfets) << cell;
    }
}

// n diffusion keeps half of difftap.3 and poly half of poly.2 from both row edges, so a cell meets its own mirror
TEST(RowEdge, DiffusionAndPolyKeepHalfTheirSpacingFromBothEdges) {
    for (const std::string cell : {"ans_delay_1", "ans_trimdelay_1"}) {
        Model model(read_sticks(source("cells/" + cell + "/" + cell + ".stk")), table(false));
        Search search = branch_and_bound(build_instance(model), 200000);
        Placement placement{search.x, search.y, (search.optimum + 91) / 92 * 92};
        for (const auto& shape : place_shapes(model, placement)) {
            Layer layer = shape.shape->layer;
            Coord margin = layer == Layer::NDiff || layer == Layer::PDiff ? 27 : layer == Layer::Poly ? 21 : -1;
            if (margin < 0) continue;
            EXPECT_GE(shape.rect.y1, margin) << cell << " " << model.objects()[shape.object].name;
            EXPECT_LE(shape.rect.y2, 544 - margin) << cell << " " << model.objects()[shape.object].name;
        }
    }
}
