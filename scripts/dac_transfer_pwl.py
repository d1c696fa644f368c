import sys

# Decided code and input (in LSB) of each conversion of benches/dac_transfer.sp
CODES = [19, 253, 2, 136, 127]
INPUTS = ["19.5", "253.5", "2.5", "136.5", "128"]
PERIOD_US = 12.0
EDGE_US = 0.002


def trials(code):
    """The eight SAR trial words that lead to code."""
    words = []
    for bit in range(7, -1, -1):
        words.append((code & ~((1 << (bit + 1)) - 1)) | (1 << bit))
    return words


def pwl(levels):
    points = [("0", levels[0][1])]
    current = levels[0][1]
    for time, level in levels[1:]:
        if level != current:
            points.append((f"{time:g}u", current))
            points.append((f"{round(time + EDGE_US, 4):g}u", level))
            current = level
    return " ".join(f"{time} {'{vdd}' if level else '0'}" for time, level in points)


def wrap(text, name, node):
    words = text.split()
    lines = []
    line = f"v{name} {node} 0 pwl("
    for index in range(0, len(words), 2):
        piece = f"{words[index]} {words[index + 1]} "
        if len(line) + len(piece) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += piece
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def main():
    sample, rst = [(0, 1)], [(0, 1)]
    bits = [[(0, 0)] for _ in range(8)]
    for number, code in enumerate(CODES):
        start = number * PERIOD_US
        if number:
            sample.append((start, 1))
            rst.append((start, 1))
            for bit in range(8):
                bits[bit].append((start, 0))
        rst.append((start + 1.5, 0))
        sample.append((start + 2.0, 0))
        for step, word in enumerate(trials(code) + [code, code + 1]):
            for bit in range(8):
                bits[bit].append((start + 2.0 + step, (word >> bit) & 1))
    print(wrap(pwl(sample), "sample", "sample_src"))
    print(wrap(pwl(rst), "rst", "rst_src"))
    for bit in range(7, -1, -1):
        print(wrap(pwl(bits[bit]), f"d{bit}", f"d{bit}_src"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
