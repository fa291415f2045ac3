#include "json.h"

#include <iomanip>
#include <sstream>

namespace anstick {

std::string json_string(const std::string& text) {
    std::ostringstream out;
    out << '"';
    for (char c : text) {
        if (c == '"' || c == '\\') out << '\\' << c;
        else if (c == '\n') out << "\\n";
        else if (static_cast<unsigned char>(c) < 0x20) out << "\\u" << std::hex << std::setw(4) << std::setfill('0') << int(c);
        else out << c;
    }
    out << '"';
    return out.str();
}

namespace {

void write_arc(std::ostringstream& out, const Arc& arc) {
    out << "{\"from\": " << arc.from << ", \"to\": " << arc.to << ", \"weight\": " << arc.weight
        << ", \"kind\": " << json_string(arc.kind) << ", \"rule\": " << json_string(arc.rule) << "}";
}

void write_graph(std::ostringstream& out, const Instance& instance, int axis) {
    out << "{\"nodes\": [";
    for (size_t i = 0; i < instance.nodes[axis].size(); ++i)
        out << (i ? ", " : "") << json_string(instance.nodes[axis][i]);
    out << "],\n      \"arcs\": [\n";
    for (size_t i = 0; i < instance.arcs[axis].size(); ++i) {
        out << "        ";
        write_arc(out, instance.arcs[axis][i]);
        out << (i + 1 < instance.arcs[axis].size() ? ",\n" : "\n");
    }
    out << "      ]}";
}

}  // namespace

std::string write_result_json(const std::string& name, const JsonFields& head, const Instance& instance,
                              const Search& search, long node_limit, const JsonFields& tail) {
    std::ostringstream out;
    out << "{\n  \"cell\": " << json_string(name) << ",\n";
    for (const auto& field : head) out << "  " << json_string(field.first) << ": " << field.second << ",\n";
    out << "  \"instance\": {\n    \"grid_nm\": 5,\n";
    out << "    \"objective\": \"width: x[1] - x[0]\",\n";
    out << "    \"x\": ";
    write_graph(out, instance, 0);
    out << ",\n    \"y\": ";
    write_graph(out, instance, 1);
    out << ",\n    \"duals\": [\n";
    for (size_t i = 0; i < instance.duals.size(); ++i) {
        const DualPair& pair = instance.duals[i];
        out << "      {\"name\": " << json_string(pair.name);
        for (const auto& side : {std::make_pair("x", &pair.x), std::make_pair("y", &pair.y)}) {
            out << ", \"" << side.first << "\": [";
            for (size_t k = 0; k < side.second->size(); ++k) {
                out << (k ? ", " : "");
                write_arc(out, (*side.second)[k]);
            }
            out << "]";
        }
        out << "}" << (i + 1 < instance.duals.size() ? ",\n" : "\n");
    }
    out << "    ]\n  },\n";
    out << "  \"pairs_considered\": " << instance.pairs_considered << ",\n";
    out << "  \"pairs_dropped\": " << instance.pairs_dropped << ",\n";
    out << "  \"initial_guess\": ";
    if (search.initial_guess >= 0) out << search.initial_guess;
    else out << "null";
    out << ",\n  \"optimum\": ";
    if (search.found) out << search.optimum;
    else out << "null";
    out << ",\n  \"choice\": [";
    for (size_t i = 0; i < search.choice.size(); ++i) out << (i ? ", " : "") << search.choice[i];
    out << "],\n";
    out << "  \"node_limit\": " << node_limit << ",\n";
    out << "  \"nodes_to_optimum\": " << search.nodes_to_optimum << ",\n";
    out << "  \"nodes_to_proof\": " << search.nodes << ",\n";
    out << "  \"status\": " << json_string(search.proven ? "proven" : "not proven") << ",\n";
    for (const auto& field : tail) out << "  " << json_string(field.first) << ": " << field.second << ",\n";
    out << "  \"seconds\": " << std::setprecision(4) << search.seconds << "\n}\n";
    return out.str();
}

}  // namespace anstick
