import pytest

from tunvik import logic_depth
from tunvik.logic_depth import LogicDepthError

# Parity trees are mapped as balanced trees of two-input gates, log2 of their inputs deep
PARITY = """
module ffe_loop (
    input  logic        clk,
    input  logic [3:0]  bc_r_pre,
    input  logic [15:0] bc_r_main,
    input  logic [63:0] other,
    output logic        code_pre,
    output logic        code_main,
    output logic        code_other,
    output logic        field
);
    always_ff @(posedge clk) begin
        code_pre   <= ^bc_r_%s;
        code_main  <= ^bc_r_%s;
        code_other <= ^other;
        field      <= ^{other[47:0], bc_r_main};
    end
endmodule
"""


def write(tmp_path, text, name="ffe_loop.sv"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("first, second", [("pre", "main"), ("main", "pre")])
def test_the_longest_path_from_the_ports_to_a_code_counts(tmp_path, first, second):
    # 16 inputs are 4 gates deep and 4 inputs 2, in either register. The 64-input trees, 6 deep, start
    # at another port or end at a register that is not a code, so they do not count.
    depth, start, end = logic_depth.path_depth(write(tmp_path, PARITY % (first, second)))
    assert depth == 4
    assert start.startswith("\\bc_r_main")


def test_a_module_without_such_a_path_fails(tmp_path):
    text = PARITY.replace("code_pre   <= ^bc_r_%s;", "code_pre   <= ^other[3:0];")
    text = text.replace("code_main  <= ^bc_r_%s;", "code_main  <= ^other[19:4];")
    with pytest.raises(LogicDepthError, match="no path"):
        logic_depth.path_depth(write(tmp_path, text))


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(LogicDepthError, match="no source"):
        logic_depth.path_depth(tmp_path / "ffe_loop.sv")


def test_a_garbled_source_fails(tmp_path):
    with pytest.raises(LogicDepthError, match="yosys failed"):
        logic_depth.path_depth(write(tmp_path, "module ffe_loop (input logic clk,\n"))


SEVEN = {
    "tunvik_logic.sv": """
module tunvik_logic (input logic [2:0] a, input logic [2:0] b, output logic [2:0] y, output logic z);
    ffe_loop ffe (.a, .b, .y);
    assign z = a[0] | b[0];
endmodule
""",
    "ffe_loop.sv": """
module ffe_loop (input logic [2:0] a, input logic [2:0] b, output logic [2:0] y);
    assign y = a & b;
endmodule
""",
}


def test_the_cells_of_ffe_loop_are_counted_alone(tmp_path):
    for name in logic_depth.SOURCES:
        write(tmp_path, SEVEN.get(name, ""), name)
    assert logic_depth.module_cells(tmp_path) == 3


def test_a_missing_source_of_the_seven_fails(tmp_path):
    for name in logic_depth.SOURCES[:-1]:
        write(tmp_path, SEVEN.get(name, ""), name)
    with pytest.raises(LogicDepthError, match="tx_gearbox.sv"):
        logic_depth.module_cells(tmp_path)
