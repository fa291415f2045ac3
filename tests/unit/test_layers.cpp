#include <gtest/gtest.h>

#include <sstream>
#include <string>

#include "graph.h"
#include "mag.h"
#include "model.h"
#include "solve.h"

using namespace anstick;

namespace {

std::string source(const std::string& relative) { return std::string(ANSTICK_SOURCE_DIR) + "/" + relative; }

const RuleTable& rules() {
    static RuleTable table = RuleTable::read(source("rules/sky130.rules"), false);
    return table;
}

struct Placed {
    Model model;
    Placement placement;
    std::vector<PlacedShape> shapes;
};

Placed place(const StickCell& cell) {
    Placed result{Model(cell, rules()), {}, {}};
    Search search = branch_and_bound(build_instance(result.model), 200000);
    EXPECT_TRUE(search.proven);
    result.placement = Placement{search.x, search.y, round_up_to_sites(search.optimum, 92)};
    result.shapes = place_shapes(result.model, result.placement);
    return result;
}

Placed place_file(const std::string& file) { return place(read_sticks(source(file))); }

// the larger of the gaps on the two axes, below zero where the shapes overlap on both
Coord gap(const Rect& a, const Rect& b) {
    return std::max(std::max(b.x1 - a.x2, a.x1 - b.x2), std::max(b.y1 - a.y2, a.y1 - b.y2));
}

bool licon(Layer layer) {
    return layer == Layer::DiffLicon || layer == Layer::TapLicon || layer == Layer::PolyLicon;
}

const std::string& name_of(const Placed& placed, const PlacedShape& shape) {
    return placed.model.objects()[shape.object].name;
}

bool has_arc(const Instance& instance, Axis axis, const std::string& from, const std::string& to,
             const std::string& rule) {
    const auto& names = instance.nodes[int(axis)];
    for (const auto& arc : instance.arcs[int(axis)])
        if (names[arc.from] == from && names[arc.to] == to && arc.rule == rule) return true;
    return false;
}

}  // namespace

TEST(StackedCuts, AnMconKeepsItsOwnSpacingFromEveryLicon) {
    for (Layer cut : {Layer::DiffLicon, Layer::TapLicon, Layer::PolyLicon}) {
        EXPECT_EQ(spacing_rule(rules(), Layer::Mcon, cut).first, "ct.2");
        EXPECT_EQ(spacing_rule(rules(), cut, Layer::Mcon).first, "ct.2");
    }
}

TEST(StackedCuts, McontOneGridRowAboveItsContactEndsExactlyCt2Away) {
    Placed cell = place_file("tests/cases/stack2.stk");
    const Coord space = rules().get("ct.2");
    Coord least = -1;
    for (const auto& mcon : cell.shapes) {
        if (mcon.shape->layer != Layer::Mcon) continue;
        for (const auto& cut : cell.shapes) {
            if (!licon(cut.shape->layer)) continue;
            Coord apart = gap(mcon.rect, cut.rect);
            EXPECT_GE(apart, space) << name_of(cell, mcon) << " / " << name_of(cell, cut);
            if (name_of(cell, mcon) == "my" && name_of(cell, cut) == "cny") least = apart;
        }
    }
    EXPECT_EQ(least, space);
}

TEST(JoinedShapes, LegsOfAJoggedGateGetNoSpacingArc) {
    Model model(read_sticks(source("tests/cases/jog2.stk")), rules());
    Instance instance = build_instance(model);
    for (const auto& arc : instance.arcs[0]) {
        const std::string& from = instance.nodes[0][arc.from];
        const std::string& to = instance.nodes[0][arc.to];
        bool both_poly_a = from.find("poly A") != std::string::npos && to.find("poly A") != std::string::npos;
        EXPECT_FALSE(both_poly_a && arc.rule == "poly.2") << from << " -> " << to;
    }
    for (const auto& pair : instance.duals) EXPECT_EQ(pair.name.find("poly A"), std::string::npos) << pair.name;
}

// a strap from 1 1 to 3 1, its left leg down to the rail and its right leg as given, then one more line
bool legs_keep_li3(const std::string& right_leg, const std::string& last) {
    StickCell cell = parse_sticks("cell legs sites\n"
                                  "wire li1 VGND 1 1 3 1\n"
                                  "wire li1 VGND 1 1 1 0\n"
                                  "wire li1 VGND " + right_leg + "\n" + last + "\n",
                                  "inline");
    Model model(cell, rules());
    return has_arc(build_instance(model), Axis::X, "x(li1 VGND (line 3))", "x(li1 VGND (line 4))", "li.3");
}

// two legs of one net that leave their strap on one side leave a notch between them, which keeps li.3
TEST(JoinedShapes, LegsOnOneSideOfTheirStrapKeepTheLayersSpacing) {
    EXPECT_TRUE(legs_keep_li3("3 1 3 0", "pin Z input li1 at 5 3"));
    // a leg on each side of the strap leaves no notch
    EXPECT_FALSE(legs_keep_li3("3 1 3 2", "pin VGND inout li1 at 3 2"));
}

TEST(Landing, EveryPinCarriesOneThatIsNeverDrawn) {
    Placed cell = place_file("tests/cases/site_round.stk");
    int landings = 0;
    for (const auto& shape : cell.shapes) {
        if (shape.shape->layer != Layer::Landing) continue;
        ++landings;
        EXPECT_EQ(shape.rect.x2 - shape.rect.x1, cell.model.floorplan().landing);
        EXPECT_EQ(shape.rect.y2 - shape.rect.y1, cell.model.floorplan().landing);
    }
    EXPECT_EQ(landings, 1);
    // met1 only on the rails
    const Floorplan& plan = cell.model.floorplan();
    for (const auto& paint : paint_layout(cell.model, cell.placement)) {
        if (paint.type != "metal1") continue;
        EXPECT_TRUE(paint.rect.y2 <= plan.rail_m1_half || paint.rect.y1 >= plan.height - plan.rail_m1_half)
            << paint.rect.y1 << " " << paint.rect.y2;
    }
}

TEST(Landing, OtherNetsMet1KeepsM12FromItAndItsOwnNetNeedNot) {
    Placed cell = place_file("tests/cases/met1_two_heights.stk");
    const Coord space = rules().get("m1.2");
    int measured = 0;
    for (const auto& landing : cell.shapes) {
        if (landing.shape->layer != Layer::Landing) continue;
        for (const auto& metal : cell.shapes) {
            if (metal.shape->layer != Layer::M1 || metal.shape->net == landing.shape->net) continue;
            EXPECT_GE(gap(landing.rect, metal.rect), space) << name_of(cell, landing) << " / " << name_of(cell, metal);
            ++measured;
        }
    }
    EXPECT_GT(measured, 4);

    // the landing of Y and Y's own mcons on met1
    Model model(read_sticks(source("tests/cases/met1_two_heights.stk")), rules());
    Instance instance = build_instance(model);
    for (const std::string mcon : {"mya", "myb"}) {
        for (Axis axis : {Axis::X, Axis::Y}) {
            std::string y = axis == Axis::X ? "x(Y)" : "y(Y)", m = (axis == Axis::X ? "x(" : "y(") + mcon + ")";
            EXPECT_FALSE(has_arc(instance, axis, y, m, "m1.2") || has_arc(instance, axis, m, y, "m1.2")) << mcon;
        }
        for (const auto& pair : instance.duals) {
            EXPECT_NE(pair.name, "Y / " + mcon + " m1.2");
            EXPECT_NE(pair.name, mcon + " / Y m1.2");
        }
    }
}
