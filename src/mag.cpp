#include "mag.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include "error.h"
#include "json.h"

namespace anstick {

namespace {

std::string magic_type(Layer layer) {
    switch (layer) {
        case Layer::NDiff: return "ndiff";
        case Layer::PDiff: return "pdiff";
        case Layer::NTap: return "nsubdiff";
        case Layer::PTap: return "psubdiff";
        case Layer::NGate: return "nmos";
        case Layer::PGate: return "pmos";
        case Layer::Poly: return "poly";
        case Layer::Li: return "locali";
        case Layer::Mcon: return "viali";
        case Layer::M1: return "metal1";
        default: return "";
    }
}

std::string contact_type(ContactKind kind) {
    switch (kind) {
        case ContactKind::NDiff: return "ndiffc";
        case ContactKind::PDiff: return "pdiffc";
        case ContactKind::NTap: return "nsubdiffcont";
        case ContactKind::PTap: return "psubdiffcont";
        case ContactKind::Poly: return "polycont";
        case ContactKind::Mcon: return "viali";
    }
    return "";
}

// planes each type paints, and the order in which types cut each other
const std::map<std::string, std::vector<std::string>>& planes() {
    static const std::map<std::string, std::vector<std::string>> table = {
        {"ndiffc", {"active", "locali"}},       {"pdiffc", {"active", "locali"}},
        {"nsubdiffcont", {"active", "locali"}}, {"psubdiffcont", {"active", "locali"}},
        {"polycont", {"active", "locali"}},     {"viali", {"locali", "metal1"}},
        {"nmos", {"active"}},                   {"pmos", {"active"}},
        {"pfethvt", {"active"}},
        {"ndiff", {"active"}},                  {"pdiff", {"active"}},
        {"nsubdiff", {"active"}},               {"psubdiff", {"active"}},
        {"poly", {"active"}},                   {"locali", {"locali"}},
        {"metal1", {"metal1"}},                 {"nwell", {"well"}},
        {"pwell", {"well"}},
    };
    return table;
}

int rank(const std::string& type) {
    static const std::vector<std::string> order = {"ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont",
                                                   "viali",  "nmos",   "pmos",  "pfethvt",         "ndiff",        "pdiff",
                                                   "nsubdiff", "psubdiff", "poly",     "locali",       "metal1",
                                                   "nwell",  "pwell"};
    return int(std::find(order.begin(), order.end(), type) - order.begin());
}

bool share_plane(const std::string& a, const std::string& b) {
    for (const auto& p : planes().at(a))
        for (const auto& q : planes().at(b))
            if (p == q) return true;
    return false;
}

bool overlaps(const Rect& a, const Rect& b) { return a.x1 < b.x2 && b.x1 < a.x2 && a.y1 < b.y2 && b.y1 < a.y2; }

std::vector<Rect> subtract(const Rect& a, const Rect& b) {
    if (!overlaps(a, b)) return {a};
    std::vector<Rect> pieces;
    if (a.y1 < b.y1) pieces.push_back({a.x1, a.y1, a.x2, b.y1});
    if (b.y2 < a.y2) pieces.push_back({a.x1, b.y2, a.x2, a.y2});
    Coord y1 = std::max(a.y1, b.y1), y2 = std::min(a.y2, b.y2);
    if (a.x1 < b.x1) pieces.push_back({a.x1, y1, b.x1, y2});
    if (b.x2 < a.x2) pieces.push_back({b.x2, y1, a.x2, y2});
    return pieces;
}

std::string rect_text(const Rect& r) {
    std::ostringstream out;
    out << r.x1 << " " << r.y1 << " " << r.x2 << " " << r.y2;
    return out.str();
}

// an inverted wire would vanish from the layout and leave its pin open
void refuse_empty(const Rect& r, const std::string& what) {
    if (r.x1 < r.x2 && r.y1 < r.y2) return;
    throw InternalError(what + " is placed as the empty or inverted rectangle [" + rect_text(r) + "]");
}

}  // namespace

std::vector<PlacedShape> place_shapes(const Model& model, const Placement& placement) {
    std::vector<PlacedShape> placed;
    const auto& objects = model.objects();
    auto x_of = [&](int node) {
        return node == Model::kSource ? 0 : node == Model::kSink ? placement.width : placement.x[node];
    };
    for (size_t i = 0; i < objects.size(); ++i) {
        const Object& o = objects[i];
        Coord left = o.kind == ObjectKind::Rail ? 0 : x_of(o.left);
        Coord right = o.kind == ObjectKind::Rail ? placement.width : x_of(o.right);
        for (const auto& s : o.shapes)
            placed.push_back({int(i), &s,
                              Rect{left + s.left, placement.y[o.bottom] + s.bottom, right + s.right, placement.y[o.top] + s.top}});
    }
    return placed;
}

std::string shapes_json(const Model& model, const Placement& placement) {
    std::ostringstream out;
    out << "[\n";
    auto placed = place_shapes(model, placement);
    for (size_t i = 0; i < placed.size(); ++i) {
        const auto& p = placed[i];
        const Object& o = model.objects()[p.object];
        refuse_empty(p.rect, o.name + " " + layer_label(p.shape->layer));
        out << "    {\"object\": " << json_string(o.name) << ", \"line\": " << o.line
            << ", \"layer\": " << json_string(layer_label(p.shape->layer)) << ", \"net\": " << json_string(p.shape->net)
            << ", \"rect\": [" << p.rect.x1 << ", " << p.rect.y1 << ", " << p.rect.x2 << ", " << p.rect.y2 << "]}"
            << (i + 1 < placed.size() ? ",\n" : "\n");
    }
    out << "  ]";
    return out.str();
}

std::vector<Paint> paint_layout(const Model& model, const Placement& placement) {
    std::vector<Paint> paint;
    const Floorplan& plan = model.floorplan();
    for (const auto& p : place_shapes(model, placement)) {
        const Object& o = model.objects()[p.object];
        const Shape& s = *p.shape;
        if (s.layer == Layer::Landing) continue;
        std::string type;
        if (s.layer == Layer::DiffLicon || s.layer == Layer::TapLicon || s.layer == Layer::PolyLicon ||
            (s.layer == Layer::Mcon && o.kind == ObjectKind::Contact))
            type = contact_type(model.cell().contacts[o.source_index].kind);
        else if (s.layer == Layer::PGate && model.cell().devices[o.source_index].is_hvt())
            type = "pfethvt";
        else
            type = magic_type(s.layer);
        paint.push_back({type, p.rect});
    }

    // rail vias, one a site as in the kit's cells
    const Coord mcon = model.rules().get("ct.1_a");
    for (Coord site = 0; site < placement.width; site += plan.site) {
        Coord x1 = site + (plan.site - mcon) / 2;
        for (Coord rail : {Coord(0), plan.height})
            paint.push_back({"viali", {x1, rail - mcon / 2, x1 + mcon, rail + mcon / 2}});
    }

    paint.push_back({"nwell", {-plan.nwell_overhang, plan.nwell_bottom, placement.width + plan.nwell_overhang, plan.nwell_top}});
    paint.push_back({"pwell", {0, -model.floorplan().rail_li_half, placement.width, plan.npc_bottom - 18}});

    for (const auto& p : paint) refuse_empty(p.rect, p.type);

    // each type cut by the types ranked above it on a shared plane
    std::vector<Paint> resolved;
    for (const auto& p : paint) {
        std::vector<Rect> pieces = {p.rect};
        for (const auto& q : paint) {
            if (rank(q.type) >= rank(p.type) || !share_plane(p.type, q.type)) continue;
            std::vector<Rect> next;
            for (const auto& piece : pieces)
                for (const auto& part : subtract(piece, q.rect)) next.push_back(part);
            pieces.swap(next);
        }
        for (const auto& piece : pieces)
            if (piece.x1 < piece.x2 && piece.y1 < piece.y2) resolved.push_back({p.type, piece});
    }
    return resolved;
}

std::string write_mag(const Model& model, const Placement& placement) {
    const Floorplan& plan = model.floorplan();
    std::vector<Paint> paint = paint_layout(model, placement);
    std::map<std::string, std::vector<std::string>> by_type;
    for (const auto& p : paint) by_type[p.type].push_back(rect_text(p.rect));
    std::ostringstream out;
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    static const std::vector<std::string> order = {"nwell", "pwell", "nmos", "pmos", "pfethvt", "ndiff", "pdiff", "psubdiff",
                                                   "nsubdiff", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont",
                                                   "poly", "polycont", "locali", "viali", "metal1"};
    for (const auto& type : order) {
        auto found = by_type.find(type);
        if (found == by_type.end()) continue;
        auto rects = found->second;
        std::sort(rects.begin(), rects.end());
        rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
        out << "<< " << type << " >>\n";
        for (const auto& r : rects) out << "rect " << r << "\n";
    }

    // ports in name order
    struct Port {
        std::string name, layer, use, direction;
        Rect rect;
    };
    std::vector<Port> ports;
    for (const auto& o : model.objects()) {
        if (o.kind != ObjectKind::Pin) continue;
        const Pin& pin = model.cell().pins[o.source_index];
        const Shape& s = o.shapes[0];
        Rect r{placement.x[o.x_node] + s.left, placement.y[o.y_node] + s.bottom, placement.x[o.x_node] + s.right,
               placement.y[o.y_node] + s.top};
        ports.push_back({pin.name, "locali", "signal", pin.direction == "inout" ? "bidirectional" : pin.direction, r});
    }
    const Coord w = placement.width;
    ports.push_back({"VGND", "metal1", "ground", "bidirectional", {0, -plan.rail_m1_half, w, plan.rail_m1_half}});
    ports.push_back({"VPWR", "metal1", "power", "bidirectional",
                     {0, plan.height - plan.rail_m1_half, w, plan.height + plan.rail_m1_half}});
    const Coord label = 17;
    ports.push_back({"VPB", "nwell", "power", "bidirectional", {w / 2 - label, plan.height - label, w / 2 + label, plan.height + label}});
    ports.push_back({"VNB", "pwell", "ground", "bidirectional", {w / 2 - label, -label, w / 2 + label, label}});
    // in a tap the wells share the rails' nets, and magic names a net after its lowest port
    auto rank_of = [&](const Port& p) {
        if (!model.is_tap_cell()) return p.name;
        static const std::map<std::string, std::string> tap = {{"VGND", "0"}, {"VPWR", "1"}, {"VNB", "2"}, {"VPB", "3"}};
        return tap.at(p.name);
    };
    std::sort(ports.begin(), ports.end(), [&](const Port& a, const Port& b) { return rank_of(a) < rank_of(b); });
    out << "<< labels >>\n";
    for (size_t i = 0; i < ports.size(); ++i) {
        const Port& p = ports[i];
        refuse_empty(p.rect, "port " + p.name);
        out << "flabel " << p.layer << " s " << rect_text(p.rect) << " 0 FreeSans 200 0 0 0 " << p.name << "\n";
        out << "port " << i + 1 << " nsew " << p.use << " " << p.direction << "\n";
    }
    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << w << " " << plan.height << "\n";
    if (model.is_tap_cell()) {
        out << "string MASKHINTS_NSDM 0 " << -plan.nwell_overhang << " " << w << " " << plan.tap_psdm_bottom << " 0 "
            << plan.tap_nsdm_bottom << " " << w << " " << plan.tap_nsdm_top << "\n";
        out << "string MASKHINTS_PSDM 0 " << plan.tap_psdm_bottom << " " << w << " " << plan.tap_psdm_top << " 0 "
            << plan.tap_nsdm_top << " " << w << " " << plan.nwell_top << "\n";
        out << "string MASKHINTS_HVTP 0 " << plan.hvtp_bottom << " " << w << " " << plan.height << "\n";
    } else {
        out << "string MASKHINTS_NSDM 0 " << -plan.nwell_overhang << " " << w << " " << plan.nsdm_top << "\n";
        out << "string MASKHINTS_PSDM 0 " << plan.psdm_bottom << " " << w << " " << plan.nwell_top << "\n";
        // the band every cell has, and a widening held npc.2 in from both sides where a contact needs it
        Coord band_bottom = plan.npc_bottom, band_top = plan.npc_top;
        for (const auto& p : place_shapes(model, placement)) {
            if (p.shape->layer != Layer::PolyLicon) continue;
            band_bottom = std::min(band_bottom, p.rect.y1 - plan.npc_grow);
            band_top = std::max(band_top, p.rect.y2 + plan.npc_grow);
        }
        out << "string MASKHINTS_NPC 0 " << plan.npc_bottom << " " << w << " " << plan.npc_top;
        if (band_bottom < plan.npc_bottom || band_top > plan.npc_top) {
            const Coord margin = model.rules().get("npc.2");
            out << " " << margin << " " << band_bottom << " " << w - margin << " " << band_top;
        }
        out << "\n";
        // full width, so that the HVTP of neighbouring rows never meets at a corner
        Coord hvtp_bottom = model.collar_node() < 0 ? plan.hvtp_bottom : placement.y[model.collar_node()];
        out << "string MASKHINTS_HVTP 0 " << hvtp_bottom << " " << w << " " << plan.height << "\n";
    }
    out << "<< end >>\n";
    return out.str();
}

}  // namespace anstick
