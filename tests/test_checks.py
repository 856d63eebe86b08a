import pytest

from scripts.gen_checks import checks, read_list, simulate


def write(tmp_path, text):
    path = tmp_path / "list.vec"
    path.write_text(text)
    return str(path)


def test_reads_expect_what_was_written_last(tmp_path):
    start, accesses = read_list(write(tmp_path, "start inverse\n# comment\nw 3 1 1010\nr 3 1 0000\nr 4 1 0000\n"))
    expected, state = simulate(start, accesses)
    # din[3:0] is written most significant bit first
    assert expected[1] == [0, 1, 0, 1]
    # row 4 of word 1 was never written: inverse checkerboard, column 1 + 4 * bit
    assert expected[2] == [0, 0, 0, 0]
    assert state[(3, 1)] == 0 and state[(3, 13)] == 1


def test_checkerboard_start_is_the_opposite_of_inverse(tmp_path):
    plain, _ = simulate(*read_list(write(tmp_path, "start checkerboard\n")))
    inverse, _ = simulate(*read_list(write(tmp_path, "start inverse\n")))
    assert plain == inverse == []
    _, board = simulate("checkerboard", [])
    _, flipped = simulate("inverse", [])
    assert board[(0, 0)] == 0 and flipped[(0, 0)] == 1
    assert all(board[cell] != flipped[cell] for cell in board)


@pytest.mark.parametrize("text", [
    "w 3 1 1010\n",
    "start inverse\nw 16 1 1010\n",
    "start inverse\nw 3 4 1010\n",
    "start inverse\nw 3 1 10\n",
    "start inverse\nx 3 1 1010\n",
    "start inverse\nw 3 1 1020\n",
    "start sideways\n",
])
def test_garbled_lists_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_list(write(tmp_path, text))


def test_held_edges_shift_later_measures():
    start, accesses = "inverse", [("r", 2, 0, [0, 0, 0, 0])]
    plain = checks(start, accesses, "xcore.")
    held = checks(start, accesses, "xcore.", held=[3])
    assert "rd00_b0_e1 find v(dout0) at={tstart+(4+1)*tper+0*thold-tedge}" in plain
    assert "rd00_b0_e1 find v(dout0) at={tstart+(4+1)*tper+1*thold-tedge}" in held
