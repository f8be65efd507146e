import stimulus


def test_function_sequence_reads_checkerboard_then_inverse():
    reads = stimulus.expected_reads(stimulus.function_sequence())
    assert len(reads) == 32
    assert [r[3] for r in reads[:2]] == [0xAAAA, 0x5555]
    assert [r[3] for r in reads[16:18]] == [0x5555, 0xAAAA]
    assert len(stimulus.expected_reads(stimulus.checkerboard_sequence())) == 16
