// JSON reader

#include "json.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace json {

namespace {

const char* kind_name(Value::Kind kind)
{
    switch (kind) {
    case Value::Kind::null: return "null";
    case Value::Kind::boolean: return "a boolean";
    case Value::Kind::number: return "a number";
    case Value::Kind::string: return "a string";
    case Value::Kind::array: return "an array";
    case Value::Kind::object: return "an object";
    }
    return "nothing";
}

class Reader {
public:
    explicit Reader(const std::string& text) : text_(text) {}

    Value document()
    {
        Value value = next_value(0);
        skip_space();
        if (at_ < text_.size())
            fail("text after the value");
        return value;
    }

private:
    const std::string& text_;
    std::size_t at_ = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        std::size_t line = 1;
        for (std::size_t i = 0; i < at_ && i < text_.size(); ++i)
            line += text_[i] == '\n';
        throw Error(what + " at line " + std::to_string(line));
    }

    void skip_space()
    {
        while (at_ < text_.size() &&
               (text_[at_] == ' ' || text_[at_] == '\t' || text_[at_] == '\n' || text_[at_] == '\r'))
            ++at_;
    }

    bool take(const std::string& word)
    {
        if (text_.compare(at_, word.size(), word) != 0)
            return false;
        at_ += word.size();
        return true;
    }

    Value next_value(int depth)
    {
        // Guard the stack against a deep nest
        if (depth > 200)
            fail("values nested too deep");
        skip_space();
        if (at_ >= text_.size())
            fail("the text ends where a value was expected");
        Value value;
        const char head = text_[at_];
        if (head == '{') {
            value.kind = Value::Kind::object;
            ++at_;
            skip_space();
            if (take("}"))
                return value;
            while (true) {
                skip_space();
                if (at_ >= text_.size() || text_[at_] != '"')
                    fail("an object's key is not a string");
                std::string key = next_string();
                skip_space();
                if (!take(":"))
                    fail("no ':' after the key \"" + key + "\"");
                value.members.emplace_back(key, next_value(depth + 1));
                skip_space();
                if (take("}"))
                    return value;
                if (!take(","))
                    fail("no ',' or '}' after the member \"" + key + "\"");
            }
        }
        if (head == '[') {
            value.kind = Value::Kind::array;
            ++at_;
            skip_space();
            if (take("]"))
                return value;
            while (true) {
                value.items.push_back(next_value(depth + 1));
                skip_space();
                if (take("]"))
                    return value;
                if (!take(","))
                    fail("no ',' or ']' in an array");
            }
        }
        if (head == '"') {
            value.kind = Value::Kind::string;
            value.text = next_string();
            return value;
        }
        if (take("true") || take("false")) {
            value.kind = Value::Kind::boolean;
            value.boolean = text_[at_ - 4] == 't';
            return value;
        }
        if (take("null"))
            return value;
        value.kind = Value::Kind::number;
        value.number = next_number();
        return value;
    }

    double next_number()
    {
        // Python writes NaN, Infinity and -Infinity for figures that are not finite
        if (take("NaN"))
            return std::numeric_limits<double>::quiet_NaN();
        if (take("Infinity"))
            return std::numeric_limits<double>::infinity();
        if (take("-Infinity"))
            return -std::numeric_limits<double>::infinity();
        const std::size_t start = at_;
        if (at_ < text_.size() && text_[at_] == '-')
            ++at_;
        const std::size_t integer = at_;
        while (at_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[at_])))
            ++at_;
        if (at_ == integer || (text_[integer] == '0' && at_ - integer > 1))
            fail("not a value");
        if (at_ < text_.size() && text_[at_] == '.') {
            const std::size_t fraction = ++at_;
            while (at_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[at_])))
                ++at_;
            if (at_ == fraction)
                fail("a number without digits after its point");
        }
        if (at_ < text_.size() && (text_[at_] == 'e' || text_[at_] == 'E')) {
            ++at_;
            if (at_ < text_.size() && (text_[at_] == '+' || text_[at_] == '-'))
                ++at_;
            const std::size_t exponent = at_;
            while (at_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[at_])))
                ++at_;
            if (at_ == exponent)
                fail("a number without digits in its exponent");
        }
        return std::strtod(text_.substr(start, at_ - start).c_str(), nullptr);
    }

    unsigned hex4()
    {
        if (at_ + 4 > text_.size())
            fail("a \\u escape cut short");
        unsigned code = 0;
        for (int i = 0; i < 4; ++i) {
            const char digit = text_[at_++];
            code <<= 4;
            if (digit >= '0' && digit <= '9')
                code |= digit - '0';
            else if (digit >= 'a' && digit <= 'f')
                code |= digit - 'a' + 10;
            else if (digit >= 'A' && digit <= 'F')
                code |= digit - 'A' + 10;
            else
                fail("a \\u escape with a digit that is not hexadecimal");
        }
        return code;
    }

    static void append_utf8(std::string& out, unsigned code)
    {
        if (code < 0x80) {
            out += static_cast<char>(code);
        } else if (code < 0x800) {
            out += static_cast<char>(0xc0 | (code >> 6));
            out += static_cast<char>(0x80 | (code & 0x3f));
        } else if (code < 0x10000) {
            out += static_cast<char>(0xe0 | (code >> 12));
            out += static_cast<char>(0x80 | ((code >> 6) & 0x3f));
            out += static_cast<char>(0x80 | (code & 0x3f));
        } else {
            out += static_cast<char>(0xf0 | (code >> 18));
            out += static_cast<char>(0x80 | ((code >> 12) & 0x3f));
            out += static_cast<char>(0x80 | ((code >> 6) & 0x3f));
            out += static_cast<char>(0x80 | (code & 0x3f));
        }
    }

    std::string next_string()
    {
        ++at_;
        std::string out;
        while (true) {
            if (at_ >= text_.size())
                fail("a string that is never closed");
            const char c = text_[at_++];
            if (c == '"')
                return out;
            if (static_cast<unsigned char>(c) < 0x20)
                fail("a control character inside a string");
            if (c != '\\') {
                out += c;
                continue;
            }
            if (at_ >= text_.size())
                fail("a string that is never closed");
            const char escape = text_[at_++];
            switch (escape) {
            case '"': out += '"'; break;
            case '\\': out += '\\'; break;
            case '/': out += '/'; break;
            case 'b': out += '\b'; break;
            case 'f': out += '\f'; break;
            case 'n': out += '\n'; break;
            case 'r': out += '\r'; break;
            case 't': out += '\t'; break;
            case 'u': {
                unsigned code = hex4();
                // Join a surrogate pair into one character
                if (code >= 0xd800 && code < 0xdc00) {
                    if (!take("\\u"))
                        fail("a lone high surrogate");
                    const unsigned low = hex4();
                    if (low < 0xdc00 || low >= 0xe000)
                        fail("a high surrogate without its low half");
                    code = 0x10000 + ((code - 0xd800) << 10) + (low - 0xdc00);
                } else if (code >= 0xdc00 && code < 0xe000) {
                    fail("a lone low surrogate");
                }
                append_utf8(out, code);
                break;
            }
            default: fail(std::string("an unknown escape \\") + escape);
            }
        }
    }
};

}  // namespace

bool Value::has(const std::string& key) const
{
    for (const auto& member : members)
        if (member.first == key)
            return true;
    return false;
}

const Value& Value::at(const std::string& key) const
{
    if (kind != Kind::object)
        throw Error("'" + key + "' is asked of " + kind_name(kind) + ", not of an object");
    for (const auto& member : members)
        if (member.first == key)
            return member.second;
    throw Error("no member '" + key + "'");
}

const std::string& Value::as_string(const std::string& what) const
{
    if (kind != Kind::string)
        throw Error(what + " is " + kind_name(kind) + ", not a string");
    return text;
}

double Value::as_number(const std::string& what) const
{
    if (kind != Kind::number)
        throw Error(what + " is " + kind_name(kind) + ", not a number");
    return number;
}

const std::vector<Value>& Value::as_array(const std::string& what) const
{
    if (kind != Kind::array)
        throw Error(what + " is " + kind_name(kind) + ", not an array");
    return items;
}

Value parse(const std::string& text)
{
    return Reader(text).document();
}

Value read_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(path + ": cannot read the file");
    std::ostringstream text;
    text << in.rdbuf();
    try {
        return parse(text.str());
    } catch (const Error& error) {
        throw Error(path + ": " + error.what());
    }
}

}  // namespace json
