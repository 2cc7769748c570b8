"""cocotb tests of the DBI-AC encoder and decoder on random words."""

import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

DQ, WIDTH, WORDS = 8, 16, 400
# Clock edges from a word at the encoder input to its coded word at the output, after the first
ENCODER_LATENCY = 2


def pack(word_by_lane):
    return sum(word << (WIDTH * lane) for lane, word in enumerate(word_by_lane))


def unpack(value):
    return [(value >> (WIDTH * lane)) & 0xFFFF for lane in range(DQ)]


def encode(words, last=0):
    """Reference DBI-AC: a byte that toggles more than 4 DQ lines against the last byte sent is
    inverted and sent with DBI high. Returns (coded words, DBI word, last byte)."""
    coded, dbi = [0] * DQ, 0
    for ui in range(WIDTH):
        byte = sum(((words[lane] >> ui) & 1) << lane for lane in range(DQ))
        if bin(byte ^ last).count("1") > DQ // 2:
            byte ^= 0xFF
            dbi |= 1 << ui
        for lane in range(DQ):
            coded[lane] |= ((byte >> lane) & 1) << ui
        last = byte
    return coded, dbi, last


def random_words(rng):
    # Mix dense and sparse words so that both outcomes of the vote are frequent
    density = rng.choice((0.1, 0.5, 0.9))
    return [sum((rng.random() < density) << ui for ui in range(WIDTH)) for _ in range(DQ)]


async def reset(dut):
    dut.rst_n.value = 0
    await Timer(2, "ns")
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


@cocotb.test()
async def dbi_encoder_random_words(dut):
    rng = random.Random(11)
    await reset(dut)
    last, problems, inverted, sent = 0, [], 0, []
    for index in range(WORDS + ENCODER_LATENCY):
        words = random_words(rng)
        sent.append(words)
        dut.enc_in.value = pack(words)
        dut.enc_valid.value = 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        if index < ENCODER_LATENCY:
            await FallingEdge(dut.clk)
            continue
        checked = index - ENCODER_LATENCY
        coded, dbi = unpack(int(dut.enc_out.value)), int(dut.enc_dbi.value)
        expected, expected_dbi, next_last = encode(sent[checked], last)
        if (coded, dbi) != (expected, expected_dbi):
            problems.append(f"word {checked}: DBI {dbi:#06x}, expected {expected_dbi:#06x}")

        # At most four DQ lines toggle between consecutive unit intervals
        for ui in range(WIDTH):
            byte = sum(((coded[lane] >> ui) & 1) << lane for lane in range(DQ))
            if bin(byte ^ last).count("1") > DQ // 2:
                problems.append(f"word {checked} UI {ui}: {bin(byte ^ last).count('1')} DQ toggles")
            last = byte
        if last != next_last:
            problems.append(f"word {checked}: last byte {last:#x}, expected {next_last:#x}")
        inverted += bin(dbi).count("1")
        await FallingEdge(dut.clk)
    dut._log.info("%d words, %d unit intervals inverted", WORDS, inverted)
    assert inverted > WORDS, "too few inversions to test the encoder"
    assert not problems, "; ".join(problems[:5])


@cocotb.test()
async def dbi_decoder_random_words(dut):
    rng = random.Random(13)
    await reset(dut)
    last, problems = 0, []
    for index in range(WORDS):
        words = random_words(rng)
        coded, dbi, last = encode(words, last)
        dut.dec_in.value = pack(coded)
        dut.dec_dbi.value = dbi
        dut.dec_valid.value = 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        if unpack(int(dut.dec_out.value)) != words or not int(dut.dec_out_valid.value):
            problems.append(f"word {index} decoded wrong")
        await FallingEdge(dut.clk)
    assert not problems, "; ".join(problems[:5])
