* ramp_gen

.subckt cap_array_u3_29x18_cs2_d8 A B SUM OUT VSS
XCI1 SUM OUT cap_cmim w=3u l=3u
XCI2 SUM OUT cap_cmim w=3u l=3u
XCI3 SUM OUT cap_cmim w=3u l=3u
XCI4 SUM OUT cap_cmim w=3u l=3u
XCI5 SUM OUT cap_cmim w=3u l=3u
XCI6 SUM OUT cap_cmim w=3u l=3u
XCI7 SUM OUT cap_cmim w=3u l=3u
XCI8 SUM OUT cap_cmim w=3u l=3u
XCI9 SUM OUT cap_cmim w=3u l=3u
XCI10 SUM OUT cap_cmim w=3u l=3u
XCI11 SUM OUT cap_cmim w=3u l=3u
XCI12 SUM OUT cap_cmim w=3u l=3u
XCI13 SUM OUT cap_cmim w=3u l=3u
XCI14 SUM OUT cap_cmim w=3u l=3u
XCI15 SUM OUT cap_cmim w=3u l=3u
XCI16 SUM OUT cap_cmim w=3u l=3u
XCI17 SUM OUT cap_cmim w=3u l=3u
XCI18 SUM OUT cap_cmim w=3u l=3u
XCI19 SUM OUT cap_cmim w=3u l=3u
XCI20 SUM OUT cap_cmim w=3u l=3u
XCI21 SUM OUT cap_cmim w=3u l=3u
XCI22 SUM OUT cap_cmim w=3u l=3u
XCI23 SUM OUT cap_cmim w=3u l=3u
XCI24 SUM OUT cap_cmim w=3u l=3u
XCI25 SUM OUT cap_cmim w=3u l=3u
XCI26 SUM OUT cap_cmim w=3u l=3u
XCI27 SUM OUT cap_cmim w=3u l=3u
XCI28 SUM OUT cap_cmim w=3u l=3u
XCI29 SUM OUT cap_cmim w=3u l=3u
XCI30 SUM OUT cap_cmim w=3u l=3u
XCI31 SUM OUT cap_cmim w=3u l=3u
XCI32 SUM OUT cap_cmim w=3u l=3u
XCI33 SUM OUT cap_cmim w=3u l=3u
XCI34 SUM OUT cap_cmim w=3u l=3u
XCI35 SUM OUT cap_cmim w=3u l=3u
XCI36 SUM OUT cap_cmim w=3u l=3u
XCI37 SUM OUT cap_cmim w=3u l=3u
XCI38 SUM OUT cap_cmim w=3u l=3u
XCI39 SUM OUT cap_cmim w=3u l=3u
XCI40 SUM OUT cap_cmim w=3u l=3u
XCI41 SUM OUT cap_cmim w=3u l=3u
XCI42 SUM OUT cap_cmim w=3u l=3u
XCI43 SUM OUT cap_cmim w=3u l=3u
XCI44 SUM OUT cap_cmim w=3u l=3u
XCI45 SUM OUT cap_cmim w=3u l=3u
XCI46 SUM OUT cap_cmim w=3u l=3u
XCI47 SUM OUT cap_cmim w=3u l=3u
XCI48 SUM OUT cap_cmim w=3u l=3u
XCI49 SUM OUT cap_cmim w=3u l=3u
XCI50 SUM OUT cap_cmim w=3u l=3u
XCI51 SUM OUT cap_cmim w=3u l=3u
XCI52 SUM OUT cap_cmim w=3u l=3u
XCI53 SUM OUT cap_cmim w=3u l=3u
XCI54 SUM OUT cap_cmim w=3u l=3u
XCI55 SUM OUT cap_cmim w=3u l=3u
XCI56 SUM OUT cap_cmim w=3u l=3u
XCI57 SUM OUT cap_cmim w=3u l=3u
XCI58 SUM OUT cap_cmim w=3u l=3u
XCI59 SUM OUT cap_cmim w=3u l=3u
XCI60 SUM OUT cap_cmim w=3u l=3u
XCI61 SUM OUT cap_cmim w=3u l=3u
XCI62 SUM OUT cap_cmim w=3u l=3u
XCI63 SUM OUT cap_cmim w=3u l=3u
XCI64 SUM OUT cap_cmim w=3u l=3u
XCI65 SUM OUT cap_cmim w=3u l=3u
XCI66 SUM OUT cap_cmim w=3u l=3u
XCI67 SUM OUT cap_cmim w=3u l=3u
XCI68 SUM OUT cap_cmim w=3u l=3u
XCI69 SUM OUT cap_cmim w=3u l=3u
XCI70 SUM OUT cap_cmim w=3u l=3u
XCI71 SUM OUT cap_cmim w=3u l=3u
XCI72 SUM OUT cap_cmim w=3u l=3u
XCI73 SUM OUT cap_cmim w=3u l=3u
XCI74 SUM OUT cap_cmim w=3u l=3u
XCI75 SUM OUT cap_cmim w=3u l=3u
XCI76 SUM OUT cap_cmim w=3u l=3u
XCI77 SUM OUT cap_cmim w=3u l=3u
XCI78 SUM OUT cap_cmim w=3u l=3u
XCI79 SUM OUT cap_cmim w=3u l=3u
XCI80 SUM OUT cap_cmim w=3u l=3u
XCI81 SUM OUT cap_cmim w=3u l=3u
XCI82 SUM OUT cap_cmim w=3u l=3u
XCI83 SUM OUT cap_cmim w=3u l=3u
XCI84 SUM OUT cap_cmim w=3u l=3u
XCI85 SUM OUT cap_cmim w=3u l=3u
XCI86 SUM OUT cap_cmim w=3u l=3u
XCI87 SUM OUT cap_cmim w=3u l=3u
XCI88 SUM OUT cap_cmim w=3u l=3u
XCI89 SUM OUT cap_cmim w=3u l=3u
XCI90 SUM OUT cap_cmim w=3u l=3u
XCI91 SUM OUT cap_cmim w=3u l=3u
XCI92 SUM OUT cap_cmim w=3u l=3u
XCI93 SUM OUT cap_cmim w=3u l=3u
XCI94 SUM OUT cap_cmim w=3u l=3u
XCI95 SUM OUT cap_cmim w=3u l=3u
XCI96 SUM OUT cap_cmim w=3u l=3u
XCI97 SUM OUT cap_cmim w=3u l=3u
XCI98 SUM OUT cap_cmim w=3u l=3u
XCI99 SUM OUT cap_cmim w=3u l=3u
XCI100 SUM OUT cap_cmim w=3u l=3u
XCI101 SUM OUT cap_cmim w=3u l=3u
XCI102 SUM OUT cap_cmim w=3u l=3u
XCI103 SUM OUT cap_cmim w=3u l=3u
XCI104 SUM OUT cap_cmim w=3u l=3u
XCI105 SUM OUT cap_cmim w=3u l=3u
XCI106 SUM OUT cap_cmim w=3u l=3u
XCI107 SUM OUT cap_cmim w=3u l=3u
XCI108 SUM OUT cap_cmim w=3u l=3u
XCI109 SUM OUT cap_cmim w=3u l=3u
XCI110 SUM OUT cap_cmim w=3u l=3u
XCI111 SUM OUT cap_cmim w=3u l=3u
XCI112 SUM OUT cap_cmim w=3u l=3u
XCI113 SUM OUT cap_cmim w=3u l=3u
XCI114 SUM OUT cap_cmim w=3u l=3u
XCI115 SUM OUT cap_cmim w=3u l=3u
XCI116 SUM OUT cap_cmim w=3u l=3u
XCI117 SUM OUT cap_cmim w=3u l=3u
XCI118 SUM OUT cap_cmim w=3u l=3u
XCI119 SUM OUT cap_cmim w=3u l=3u
XCI120 SUM OUT cap_cmim w=3u l=3u
XCI121 SUM OUT cap_cmim w=3u l=3u
XCI122 SUM OUT cap_cmim w=3u l=3u
XCI123 SUM OUT cap_cmim w=3u l=3u
XCI124 SUM OUT cap_cmim w=3u l=3u
XCI125 SUM OUT cap_cmim w=3u l=3u
XCI126 SUM OUT cap_cmim w=3u l=3u
XCI127 SUM OUT cap_cmim w=3u l=3u
XCI128 SUM OUT cap_cmim w=3u l=3u
XCI129 SUM OUT cap_cmim w=3u l=3u
XCI130 SUM OUT cap_cmim w=3u l=3u
XCI131 SUM OUT cap_cmim w=3u l=3u
XCI132 SUM OUT cap_cmim w=3u l=3u
XCI133 SUM OUT cap_cmim w=3u l=3u
XCI134 SUM OUT cap_cmim w=3u l=3u
XCI135 SUM OUT cap_cmim w=3u l=3u
XCI136 SUM OUT cap_cmim w=3u l=3u
XCI137 SUM OUT cap_cmim w=3u l=3u
XCI138 SUM OUT cap_cmim w=3u l=3u
XCI139 SUM OUT cap_cmim w=3u l=3u
XCI140 SUM OUT cap_cmim w=3u l=3u
XCI141 SUM OUT cap_cmim w=3u l=3u
XCI142 SUM OUT cap_cmim w=3u l=3u
XCI143 SUM OUT cap_cmim w=3u l=3u
XCI144 SUM OUT cap_cmim w=3u l=3u
XCI145 SUM OUT cap_cmim w=3u l=3u
XCI146 SUM OUT cap_cmim w=3u l=3u
XCI147 SUM OUT cap_cmim w=3u l=3u
XCI148 SUM OUT cap_cmim w=3u l=3u
XCI149 SUM OUT cap_cmim w=3u l=3u
XCI150 SUM OUT cap_cmim w=3u l=3u
XCI151 SUM OUT cap_cmim w=3u l=3u
XCI152 SUM OUT cap_cmim w=3u l=3u
XCI153 SUM OUT cap_cmim w=3u l=3u
XCI154 SUM OUT cap_cmim w=3u l=3u
XCI155 SUM OUT cap_cmim w=3u l=3u
XCI156 SUM OUT cap_cmim w=3u l=3u
XCI157 SUM OUT cap_cmim w=3u l=3u
XCI158 SUM OUT cap_cmim w=3u l=3u
XCI159 SUM OUT cap_cmim w=3u l=3u
XCI160 SUM OUT cap_cmim w=3u l=3u
XCI161 SUM OUT cap_cmim w=3u l=3u
XCI162 SUM OUT cap_cmim w=3u l=3u
XCI163 SUM OUT cap_cmim w=3u l=3u
XCI164 SUM OUT cap_cmim w=3u l=3u
XCI165 SUM OUT cap_cmim w=3u l=3u
XCI166 SUM OUT cap_cmim w=3u l=3u
XCI167 SUM OUT cap_cmim w=3u l=3u
XCI168 SUM OUT cap_cmim w=3u l=3u
XCI169 SUM OUT cap_cmim w=3u l=3u
XCI170 SUM OUT cap_cmim w=3u l=3u
XCI171 SUM OUT cap_cmim w=3u l=3u
XCI172 SUM OUT cap_cmim w=3u l=3u
XCI173 SUM OUT cap_cmim w=3u l=3u
XCI174 SUM OUT cap_cmim w=3u l=3u
XCI175 SUM OUT cap_cmim w=3u l=3u
XCI176 SUM OUT cap_cmim w=3u l=3u
XCI177 SUM OUT cap_cmim w=3u l=3u
XCI178 SUM OUT cap_cmim w=3u l=3u
XCI179 SUM OUT cap_cmim w=3u l=3u
XCI180 SUM OUT cap_cmim w=3u l=3u
XCI181 SUM OUT cap_cmim w=3u l=3u
XCI182 SUM OUT cap_cmim w=3u l=3u
XCI183 SUM OUT cap_cmim w=3u l=3u
XCI184 SUM OUT cap_cmim w=3u l=3u
XCI185 SUM OUT cap_cmim w=3u l=3u
XCI186 SUM OUT cap_cmim w=3u l=3u
XCI187 SUM OUT cap_cmim w=3u l=3u
XCI188 SUM OUT cap_cmim w=3u l=3u
XCI189 SUM OUT cap_cmim w=3u l=3u
XCI190 SUM OUT cap_cmim w=3u l=3u
XCI191 SUM OUT cap_cmim w=3u l=3u
XCI192 SUM OUT cap_cmim w=3u l=3u
XCI193 SUM OUT cap_cmim w=3u l=3u
XCI194 SUM OUT cap_cmim w=3u l=3u
XCI195 SUM OUT cap_cmim w=3u l=3u
XCI196 SUM OUT cap_cmim w=3u l=3u
XCI197 SUM OUT cap_cmim w=3u l=3u
XCI198 SUM OUT cap_cmim w=3u l=3u
XCI199 SUM OUT cap_cmim w=3u l=3u
XCI200 SUM OUT cap_cmim w=3u l=3u
XCI201 SUM OUT cap_cmim w=3u l=3u
XCI202 SUM OUT cap_cmim w=3u l=3u
XCI203 SUM OUT cap_cmim w=3u l=3u
XCI204 SUM OUT cap_cmim w=3u l=3u
XCI205 SUM OUT cap_cmim w=3u l=3u
XCI206 SUM OUT cap_cmim w=3u l=3u
XCI207 SUM OUT cap_cmim w=3u l=3u
XCI208 SUM OUT cap_cmim w=3u l=3u
XCI209 SUM OUT cap_cmim w=3u l=3u
XCI210 SUM OUT cap_cmim w=3u l=3u
XCI211 SUM OUT cap_cmim w=3u l=3u
XCI212 SUM OUT cap_cmim w=3u l=3u
XCI213 SUM OUT cap_cmim w=3u l=3u
XCI214 SUM OUT cap_cmim w=3u l=3u
XCI215 SUM OUT cap_cmim w=3u l=3u
XCI216 SUM OUT cap_cmim w=3u l=3u
XCI217 SUM OUT cap_cmim w=3u l=3u
XCI218 SUM OUT cap_cmim w=3u l=3u
XCI219 SUM OUT cap_cmim w=3u l=3u
XCI220 SUM OUT cap_cmim w=3u l=3u
XCI221 SUM OUT cap_cmim w=3u l=3u
XCI222 SUM OUT cap_cmim w=3u l=3u
XCI223 SUM OUT cap_cmim w=3u l=3u
XCI224 SUM OUT cap_cmim w=3u l=3u
XCI225 SUM OUT cap_cmim w=3u l=3u
XCI226 SUM OUT cap_cmim w=3u l=3u
XCI227 SUM OUT cap_cmim w=3u l=3u
XCI228 SUM OUT cap_cmim w=3u l=3u
XCI229 SUM OUT cap_cmim w=3u l=3u
XCI230 SUM OUT cap_cmim w=3u l=3u
XCI231 SUM OUT cap_cmim w=3u l=3u
XCI232 SUM OUT cap_cmim w=3u l=3u
XCI233 SUM OUT cap_cmim w=3u l=3u
XCI234 SUM OUT cap_cmim w=3u l=3u
XCI235 SUM OUT cap_cmim w=3u l=3u
XCI236 SUM OUT cap_cmim w=3u l=3u
XCI237 SUM OUT cap_cmim w=3u l=3u
XCI238 SUM OUT cap_cmim w=3u l=3u
XCI239 SUM OUT cap_cmim w=3u l=3u
XCI240 SUM OUT cap_cmim w=3u l=3u
XCI241 SUM OUT cap_cmim w=3u l=3u
XCI242 SUM OUT cap_cmim w=3u l=3u
XCI243 SUM OUT cap_cmim w=3u l=3u
XCI244 SUM OUT cap_cmim w=3u l=3u
XCI245 SUM OUT cap_cmim w=3u l=3u
XCI246 SUM OUT cap_cmim w=3u l=3u
XCI247 SUM OUT cap_cmim w=3u l=3u
XCI248 SUM OUT cap_cmim w=3u l=3u
XCI249 SUM OUT cap_cmim w=3u l=3u
XCI250 SUM OUT cap_cmim w=3u l=3u
XCI251 SUM OUT cap_cmim w=3u l=3u
XCI252 SUM OUT cap_cmim w=3u l=3u
XCI253 SUM OUT cap_cmim w=3u l=3u
XCI254 SUM OUT cap_cmim w=3u l=3u
XCI255 SUM OUT cap_cmim w=3u l=3u
XCI256 SUM OUT cap_cmim w=3u l=3u
XCD1 VSS VSS cap_cmim w=3u l=3u
XCD2 VSS VSS cap_cmim w=3u l=3u
XCD3 VSS VSS cap_cmim w=3u l=3u
XCD4 VSS VSS cap_cmim w=3u l=3u
XCS1 B A cap_cmim w=3u l=3u
XCS2 B A cap_cmim w=3u l=3u
XCD5 VSS VSS cap_cmim w=3u l=3u
XCD6 VSS VSS cap_cmim w=3u l=3u
XCD7 VSS VSS cap_cmim w=3u l=3u
XCD8 VSS VSS cap_cmim w=3u l=3u
XCI257 SUM OUT cap_cmim w=3u l=3u
XCI258 SUM OUT cap_cmim w=3u l=3u
XCI259 SUM OUT cap_cmim w=3u l=3u
XCI260 SUM OUT cap_cmim w=3u l=3u
XCI261 SUM OUT cap_cmim w=3u l=3u
XCI262 SUM OUT cap_cmim w=3u l=3u
XCI263 SUM OUT cap_cmim w=3u l=3u
XCI264 SUM OUT cap_cmim w=3u l=3u
XCI265 SUM OUT cap_cmim w=3u l=3u
XCI266 SUM OUT cap_cmim w=3u l=3u
XCI267 SUM OUT cap_cmim w=3u l=3u
XCI268 SUM OUT cap_cmim w=3u l=3u
XCI269 SUM OUT cap_cmim w=3u l=3u
XCI270 SUM OUT cap_cmim w=3u l=3u
XCI271 SUM OUT cap_cmim w=3u l=3u
XCI272 SUM OUT cap_cmim w=3u l=3u
XCI273 SUM OUT cap_cmim w=3u l=3u
XCI274 SUM OUT cap_cmim w=3u l=3u
XCI275 SUM OUT cap_cmim w=3u l=3u
XCI276 SUM OUT cap_cmim w=3u l=3u
XCI277 SUM OUT cap_cmim w=3u l=3u
XCI278 SUM OUT cap_cmim w=3u l=3u
XCI279 SUM OUT cap_cmim w=3u l=3u
XCI280 SUM OUT cap_cmim w=3u l=3u
XCI281 SUM OUT cap_cmim w=3u l=3u
XCI282 SUM OUT cap_cmim w=3u l=3u
XCI283 SUM OUT cap_cmim w=3u l=3u
XCI284 SUM OUT cap_cmim w=3u l=3u
XCI285 SUM OUT cap_cmim w=3u l=3u
XCI286 SUM OUT cap_cmim w=3u l=3u
XCI287 SUM OUT cap_cmim w=3u l=3u
XCI288 SUM OUT cap_cmim w=3u l=3u
XCI289 SUM OUT cap_cmim w=3u l=3u
XCI290 SUM OUT cap_cmim w=3u l=3u
XCI291 SUM OUT cap_cmim w=3u l=3u
XCI292 SUM OUT cap_cmim w=3u l=3u
XCI293 SUM OUT cap_cmim w=3u l=3u
XCI294 SUM OUT cap_cmim w=3u l=3u
XCI295 SUM OUT cap_cmim w=3u l=3u
XCI296 SUM OUT cap_cmim w=3u l=3u
XCI297 SUM OUT cap_cmim w=3u l=3u
XCI298 SUM OUT cap_cmim w=3u l=3u
XCI299 SUM OUT cap_cmim w=3u l=3u
XCI300 SUM OUT cap_cmim w=3u l=3u
XCI301 SUM OUT cap_cmim w=3u l=3u
XCI302 SUM OUT cap_cmim w=3u l=3u
XCI303 SUM OUT cap_cmim w=3u l=3u
XCI304 SUM OUT cap_cmim w=3u l=3u
XCI305 SUM OUT cap_cmim w=3u l=3u
XCI306 SUM OUT cap_cmim w=3u l=3u
XCI307 SUM OUT cap_cmim w=3u l=3u
XCI308 SUM OUT cap_cmim w=3u l=3u
XCI309 SUM OUT cap_cmim w=3u l=3u
XCI310 SUM OUT cap_cmim w=3u l=3u
XCI311 SUM OUT cap_cmim w=3u l=3u
XCI312 SUM OUT cap_cmim w=3u l=3u
XCI313 SUM OUT cap_cmim w=3u l=3u
XCI314 SUM OUT cap_cmim w=3u l=3u
XCI315 SUM OUT cap_cmim w=3u l=3u
XCI316 SUM OUT cap_cmim w=3u l=3u
XCI317 SUM OUT cap_cmim w=3u l=3u
XCI318 SUM OUT cap_cmim w=3u l=3u
XCI319 SUM OUT cap_cmim w=3u l=3u
XCI320 SUM OUT cap_cmim w=3u l=3u
XCI321 SUM OUT cap_cmim w=3u l=3u
XCI322 SUM OUT cap_cmim w=3u l=3u
XCI323 SUM OUT cap_cmim w=3u l=3u
XCI324 SUM OUT cap_cmim w=3u l=3u
XCI325 SUM OUT cap_cmim w=3u l=3u
XCI326 SUM OUT cap_cmim w=3u l=3u
XCI327 SUM OUT cap_cmim w=3u l=3u
XCI328 SUM OUT cap_cmim w=3u l=3u
XCI329 SUM OUT cap_cmim w=3u l=3u
XCI330 SUM OUT cap_cmim w=3u l=3u
XCI331 SUM OUT cap_cmim w=3u l=3u
XCI332 SUM OUT cap_cmim w=3u l=3u
XCI333 SUM OUT cap_cmim w=3u l=3u
XCI334 SUM OUT cap_cmim w=3u l=3u
XCI335 SUM OUT cap_cmim w=3u l=3u
XCI336 SUM OUT cap_cmim w=3u l=3u
XCI337 SUM OUT cap_cmim w=3u l=3u
XCI338 SUM OUT cap_cmim w=3u l=3u
XCI339 SUM OUT cap_cmim w=3u l=3u
XCI340 SUM OUT cap_cmim w=3u l=3u
XCI341 SUM OUT cap_cmim w=3u l=3u
XCI342 SUM OUT cap_cmim w=3u l=3u
XCI343 SUM OUT cap_cmim w=3u l=3u
XCI344 SUM OUT cap_cmim w=3u l=3u
XCI345 SUM OUT cap_cmim w=3u l=3u
XCI346 SUM OUT cap_cmim w=3u l=3u
XCI347 SUM OUT cap_cmim w=3u l=3u
XCI348 SUM OUT cap_cmim w=3u l=3u
XCI349 SUM OUT cap_cmim w=3u l=3u
XCI350 SUM OUT cap_cmim w=3u l=3u
XCI351 SUM OUT cap_cmim w=3u l=3u
XCI352 SUM OUT cap_cmim w=3u l=3u
XCI353 SUM OUT cap_cmim w=3u l=3u
XCI354 SUM OUT cap_cmim w=3u l=3u
XCI355 SUM OUT cap_cmim w=3u l=3u
XCI356 SUM OUT cap_cmim w=3u l=3u
XCI357 SUM OUT cap_cmim w=3u l=3u
XCI358 SUM OUT cap_cmim w=3u l=3u
XCI359 SUM OUT cap_cmim w=3u l=3u
XCI360 SUM OUT cap_cmim w=3u l=3u
XCI361 SUM OUT cap_cmim w=3u l=3u
XCI362 SUM OUT cap_cmim w=3u l=3u
XCI363 SUM OUT cap_cmim w=3u l=3u
XCI364 SUM OUT cap_cmim w=3u l=3u
XCI365 SUM OUT cap_cmim w=3u l=3u
XCI366 SUM OUT cap_cmim w=3u l=3u
XCI367 SUM OUT cap_cmim w=3u l=3u
XCI368 SUM OUT cap_cmim w=3u l=3u
XCI369 SUM OUT cap_cmim w=3u l=3u
XCI370 SUM OUT cap_cmim w=3u l=3u
XCI371 SUM OUT cap_cmim w=3u l=3u
XCI372 SUM OUT cap_cmim w=3u l=3u
XCI373 SUM OUT cap_cmim w=3u l=3u
XCI374 SUM OUT cap_cmim w=3u l=3u
XCI375 SUM OUT cap_cmim w=3u l=3u
XCI376 SUM OUT cap_cmim w=3u l=3u
XCI377 SUM OUT cap_cmim w=3u l=3u
XCI378 SUM OUT cap_cmim w=3u l=3u
XCI379 SUM OUT cap_cmim w=3u l=3u
XCI380 SUM OUT cap_cmim w=3u l=3u
XCI381 SUM OUT cap_cmim w=3u l=3u
XCI382 SUM OUT cap_cmim w=3u l=3u
XCI383 SUM OUT cap_cmim w=3u l=3u
XCI384 SUM OUT cap_cmim w=3u l=3u
XCI385 SUM OUT cap_cmim w=3u l=3u
XCI386 SUM OUT cap_cmim w=3u l=3u
XCI387 SUM OUT cap_cmim w=3u l=3u
XCI388 SUM OUT cap_cmim w=3u l=3u
XCI389 SUM OUT cap_cmim w=3u l=3u
XCI390 SUM OUT cap_cmim w=3u l=3u
XCI391 SUM OUT cap_cmim w=3u l=3u
XCI392 SUM OUT cap_cmim w=3u l=3u
XCI393 SUM OUT cap_cmim w=3u l=3u
XCI394 SUM OUT cap_cmim w=3u l=3u
XCI395 SUM OUT cap_cmim w=3u l=3u
XCI396 SUM OUT cap_cmim w=3u l=3u
XCI397 SUM OUT cap_cmim w=3u l=3u
XCI398 SUM OUT cap_cmim w=3u l=3u
XCI399 SUM OUT cap_cmim w=3u l=3u
XCI400 SUM OUT cap_cmim w=3u l=3u
XCI401 SUM OUT cap_cmim w=3u l=3u
XCI402 SUM OUT cap_cmim w=3u l=3u
XCI403 SUM OUT cap_cmim w=3u l=3u
XCI404 SUM OUT cap_cmim w=3u l=3u
XCI405 SUM OUT cap_cmim w=3u l=3u
XCI406 SUM OUT cap_cmim w=3u l=3u
XCI407 SUM OUT cap_cmim w=3u l=3u
XCI408 SUM OUT cap_cmim w=3u l=3u
XCI409 SUM OUT cap_cmim w=3u l=3u
XCI410 SUM OUT cap_cmim w=3u l=3u
XCI411 SUM OUT cap_cmim w=3u l=3u
XCI412 SUM OUT cap_cmim w=3u l=3u
XCI413 SUM OUT cap_cmim w=3u l=3u
XCI414 SUM OUT cap_cmim w=3u l=3u
XCI415 SUM OUT cap_cmim w=3u l=3u
XCI416 SUM OUT cap_cmim w=3u l=3u
XCI417 SUM OUT cap_cmim w=3u l=3u
XCI418 SUM OUT cap_cmim w=3u l=3u
XCI419 SUM OUT cap_cmim w=3u l=3u
XCI420 SUM OUT cap_cmim w=3u l=3u
XCI421 SUM OUT cap_cmim w=3u l=3u
XCI422 SUM OUT cap_cmim w=3u l=3u
XCI423 SUM OUT cap_cmim w=3u l=3u
XCI424 SUM OUT cap_cmim w=3u l=3u
XCI425 SUM OUT cap_cmim w=3u l=3u
XCI426 SUM OUT cap_cmim w=3u l=3u
XCI427 SUM OUT cap_cmim w=3u l=3u
XCI428 SUM OUT cap_cmim w=3u l=3u
XCI429 SUM OUT cap_cmim w=3u l=3u
XCI430 SUM OUT cap_cmim w=3u l=3u
XCI431 SUM OUT cap_cmim w=3u l=3u
XCI432 SUM OUT cap_cmim w=3u l=3u
XCI433 SUM OUT cap_cmim w=3u l=3u
XCI434 SUM OUT cap_cmim w=3u l=3u
XCI435 SUM OUT cap_cmim w=3u l=3u
XCI436 SUM OUT cap_cmim w=3u l=3u
XCI437 SUM OUT cap_cmim w=3u l=3u
XCI438 SUM OUT cap_cmim w=3u l=3u
XCI439 SUM OUT cap_cmim w=3u l=3u
XCI440 SUM OUT cap_cmim w=3u l=3u
XCI441 SUM OUT cap_cmim w=3u l=3u
XCI442 SUM OUT cap_cmim w=3u l=3u
XCI443 SUM OUT cap_cmim w=3u l=3u
XCI444 SUM OUT cap_cmim w=3u l=3u
XCI445 SUM OUT cap_cmim w=3u l=3u
XCI446 SUM OUT cap_cmim w=3u l=3u
XCI447 SUM OUT cap_cmim w=3u l=3u
XCI448 SUM OUT cap_cmim w=3u l=3u
XCI449 SUM OUT cap_cmim w=3u l=3u
XCI450 SUM OUT cap_cmim w=3u l=3u
XCI451 SUM OUT cap_cmim w=3u l=3u
XCI452 SUM OUT cap_cmim w=3u l=3u
XCI453 SUM OUT cap_cmim w=3u l=3u
XCI454 SUM OUT cap_cmim w=3u l=3u
XCI455 SUM OUT cap_cmim w=3u l=3u
XCI456 SUM OUT cap_cmim w=3u l=3u
XCI457 SUM OUT cap_cmim w=3u l=3u
XCI458 SUM OUT cap_cmim w=3u l=3u
XCI459 SUM OUT cap_cmim w=3u l=3u
XCI460 SUM OUT cap_cmim w=3u l=3u
XCI461 SUM OUT cap_cmim w=3u l=3u
XCI462 SUM OUT cap_cmim w=3u l=3u
XCI463 SUM OUT cap_cmim w=3u l=3u
XCI464 SUM OUT cap_cmim w=3u l=3u
XCI465 SUM OUT cap_cmim w=3u l=3u
XCI466 SUM OUT cap_cmim w=3u l=3u
XCI467 SUM OUT cap_cmim w=3u l=3u
XCI468 SUM OUT cap_cmim w=3u l=3u
XCI469 SUM OUT cap_cmim w=3u l=3u
XCI470 SUM OUT cap_cmim w=3u l=3u
XCI471 SUM OUT cap_cmim w=3u l=3u
XCI472 SUM OUT cap_cmim w=3u l=3u
XCI473 SUM OUT cap_cmim w=3u l=3u
XCI474 SUM OUT cap_cmim w=3u l=3u
XCI475 SUM OUT cap_cmim w=3u l=3u
XCI476 SUM OUT cap_cmim w=3u l=3u
XCI477 SUM OUT cap_cmim w=3u l=3u
XCI478 SUM OUT cap_cmim w=3u l=3u
XCI479 SUM OUT cap_cmim w=3u l=3u
XCI480 SUM OUT cap_cmim w=3u l=3u
XCI481 SUM OUT cap_cmim w=3u l=3u
XCI482 SUM OUT cap_cmim w=3u l=3u
XCI483 SUM OUT cap_cmim w=3u l=3u
XCI484 SUM OUT cap_cmim w=3u l=3u
XCI485 SUM OUT cap_cmim w=3u l=3u
XCI486 SUM OUT cap_cmim w=3u l=3u
XCI487 SUM OUT cap_cmim w=3u l=3u
XCI488 SUM OUT cap_cmim w=3u l=3u
XCI489 SUM OUT cap_cmim w=3u l=3u
XCI490 SUM OUT cap_cmim w=3u l=3u
XCI491 SUM OUT cap_cmim w=3u l=3u
XCI492 SUM OUT cap_cmim w=3u l=3u
XCI493 SUM OUT cap_cmim w=3u l=3u
XCI494 SUM OUT cap_cmim w=3u l=3u
XCI495 SUM OUT cap_cmim w=3u l=3u
XCI496 SUM OUT cap_cmim w=3u l=3u
XCI497 SUM OUT cap_cmim w=3u l=3u
XCI498 SUM OUT cap_cmim w=3u l=3u
XCI499 SUM OUT cap_cmim w=3u l=3u
XCI500 SUM OUT cap_cmim w=3u l=3u
XCI501 SUM OUT cap_cmim w=3u l=3u
XCI502 SUM OUT cap_cmim w=3u l=3u
XCI503 SUM OUT cap_cmim w=3u l=3u
XCI504 SUM OUT cap_cmim w=3u l=3u
XCI505 SUM OUT cap_cmim w=3u l=3u
XCI506 SUM OUT cap_cmim w=3u l=3u
XCI507 SUM OUT cap_cmim w=3u l=3u
XCI508 SUM OUT cap_cmim w=3u l=3u
XCI509 SUM OUT cap_cmim w=3u l=3u
XCI510 SUM OUT cap_cmim w=3u l=3u
XCI511 SUM OUT cap_cmim w=3u l=3u
XCI512 SUM OUT cap_cmim w=3u l=3u
XCD9 VSS VSS cap_cmim w=3u l=3u
XCD10 VSS VSS cap_cmim w=3u l=3u
XCD11 VSS VSS cap_cmim w=3u l=3u
XCD12 VSS VSS cap_cmim w=3u l=3u
XCD13 VSS VSS cap_cmim w=3u l=3u
XCD14 VSS VSS cap_cmim w=3u l=3u
XCD15 VSS VSS cap_cmim w=3u l=3u
XCD16 VSS VSS cap_cmim w=3u l=3u
XCD17 VSS VSS cap_cmim w=3u l=3u
XCD18 VSS VSS cap_cmim w=3u l=3u
XCD19 VSS VSS cap_cmim w=3u l=3u
XCD20 VSS VSS cap_cmim w=3u l=3u
XCD21 VSS VSS cap_cmim w=3u l=3u
XCD22 VSS VSS cap_cmim w=3u l=3u
XCD23 VSS VSS cap_cmim w=3u l=3u
XCD24 VSS VSS cap_cmim w=3u l=3u
XCD25 VSS VSS cap_cmim w=3u l=3u
XCD26 VSS VSS cap_cmim w=3u l=3u
XCD27 VSS VSS cap_cmim w=3u l=3u
XCD28 VSS VSS cap_cmim w=3u l=3u
XCD29 VSS VSS cap_cmim w=3u l=3u
XCD30 VSS VSS cap_cmim w=3u l=3u
XCD31 VSS VSS cap_cmim w=3u l=3u
XCD32 VSS VSS cap_cmim w=3u l=3u
XCD33 VSS VSS cap_cmim w=3u l=3u
XCD34 VSS VSS cap_cmim w=3u l=3u
XCD35 VSS VSS cap_cmim w=3u l=3u
XCD36 VSS VSS cap_cmim w=3u l=3u
XCD37 VSS VSS cap_cmim w=3u l=3u
XCD38 VSS VSS cap_cmim w=3u l=3u
XCD39 VSS VSS cap_cmim w=3u l=3u
XCD40 VSS VSS cap_cmim w=3u l=3u
XCD41 VSS VSS cap_cmim w=3u l=3u
XCD42 VSS VSS cap_cmim w=3u l=3u
XCD43 VSS VSS cap_cmim w=3u l=3u
XCD44 VSS VSS cap_cmim w=3u l=3u
XCD45 VSS VSS cap_cmim w=3u l=3u
XCD46 VSS VSS cap_cmim w=3u l=3u
XCD47 VSS VSS cap_cmim w=3u l=3u
XCD48 VSS VSS cap_cmim w=3u l=3u
XCD49 VSS VSS cap_cmim w=3u l=3u
XCD50 VSS VSS cap_cmim w=3u l=3u
XCD51 VSS VSS cap_cmim w=3u l=3u
XCD52 VSS VSS cap_cmim w=3u l=3u
XCD53 VSS VSS cap_cmim w=3u l=3u
XCD54 VSS VSS cap_cmim w=3u l=3u
XCD55 VSS VSS cap_cmim w=3u l=3u
XCD56 VSS VSS cap_cmim w=3u l=3u
XCD57 VSS VSS cap_cmim w=3u l=3u
XCD58 VSS VSS cap_cmim w=3u l=3u
XCD59 VSS VSS cap_cmim w=3u l=3u
XCD60 VSS VSS cap_cmim w=3u l=3u
XCD61 VSS VSS cap_cmim w=3u l=3u
XCD62 VSS VSS cap_cmim w=3u l=3u
XCD63 VSS VSS cap_cmim w=3u l=3u
XCD64 VSS VSS cap_cmim w=3u l=3u
XCD65 VSS VSS cap_cmim w=3u l=3u
XCD66 VSS VSS cap_cmim w=3u l=3u
XCD67 VSS VSS cap_cmim w=3u l=3u
XCD68 VSS VSS cap_cmim w=3u l=3u
XCD69 VSS VSS cap_cmim w=3u l=3u
XCD70 VSS VSS cap_cmim w=3u l=3u
XCD71 VSS VSS cap_cmim w=3u l=3u
XCD72 VSS VSS cap_cmim w=3u l=3u
XCD73 VSS VSS cap_cmim w=3u l=3u
XCD74 VSS VSS cap_cmim w=3u l=3u
XCD75 VSS VSS cap_cmim w=3u l=3u
XCD76 VSS VSS cap_cmim w=3u l=3u
XCD77 VSS VSS cap_cmim w=3u l=3u
XCD78 VSS VSS cap_cmim w=3u l=3u
XCD79 VSS VSS cap_cmim w=3u l=3u
XCD80 VSS VSS cap_cmim w=3u l=3u
XCD81 VSS VSS cap_cmim w=3u l=3u
XCD82 VSS VSS cap_cmim w=3u l=3u
XCD83 VSS VSS cap_cmim w=3u l=3u
XCD84 VSS VSS cap_cmim w=3u l=3u
XCD85 VSS VSS cap_cmim w=3u l=3u
XCD86 VSS VSS cap_cmim w=3u l=3u
XCD87 VSS VSS cap_cmim w=3u l=3u
XCD88 VSS VSS cap_cmim w=3u l=3u
XCD89 VSS VSS cap_cmim w=3u l=3u
XCD90 VSS VSS cap_cmim w=3u l=3u
XCD91 VSS VSS cap_cmim w=3u l=3u
XCD92 VSS VSS cap_cmim w=3u l=3u
XCD93 VSS VSS cap_cmim w=3u l=3u
XCD94 VSS VSS cap_cmim w=3u l=3u
XCD95 VSS VSS cap_cmim w=3u l=3u
XCD96 VSS VSS cap_cmim w=3u l=3u
XCD97 VSS VSS cap_cmim w=3u l=3u
XCD98 VSS VSS cap_cmim w=3u l=3u
XCD99 VSS VSS cap_cmim w=3u l=3u
XCD100 VSS VSS cap_cmim w=3u l=3u
XCD101 VSS VSS cap_cmim w=3u l=3u
XCD102 VSS VSS cap_cmim w=3u l=3u
XCD103 VSS VSS cap_cmim w=3u l=3u
XCD104 VSS VSS cap_cmim w=3u l=3u
XCD105 VSS VSS cap_cmim w=3u l=3u
XCD106 VSS VSS cap_cmim w=3u l=3u
.ends cap_array_u3_29x18_cs2_d8

.subckt pmos_hv_w1_l0p5_f2 D G S B
XM1 D G S B sg13_hv_pmos w=1u l=0.5u ng=2
.ends pmos_hv_w1_l0p5_f2

.subckt pmos_hv_w1_l0p5_f2_ring D G S B
X1 D G S B pmos_hv_w1_l0p5_f2
.ends pmos_hv_w1_l0p5_f2_ring

.subckt mirror_pmos_w2_l1_r1_o3x13 IN OUT1 OUT2 S B
XO2_1 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_2 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_3 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_4 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_5 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO1_1 OUT1 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_6 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO1_2 OUT1 IN S B sg13_hv_pmos w=4u l=1u ng=2
XR1 IN IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_7 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_8 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO1_3 OUT1 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_9 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_10 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_11 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_12 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_13 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XD1 S S S B sg13_hv_pmos w=2u l=1u ng=1
XD2 S S S B sg13_hv_pmos w=2u l=1u ng=1
.ends mirror_pmos_w2_l1_r1_o3x13

.subckt mirror_nmos_w9_l6_r2_o2 IN OUT1 S B
XR1 IN IN S B sg13_hv_nmos w=18u l=6u ng=2
XO1_1 OUT1 IN S B sg13_hv_nmos w=18u l=6u ng=2
XO1_2 OUT1 IN S B sg13_hv_nmos w=18u l=6u ng=2
XR2 IN IN S B sg13_hv_nmos w=18u l=6u ng=2
XD1 S S S B sg13_hv_nmos w=9u l=6u ng=1
XD2 S S S B sg13_hv_nmos w=9u l=6u ng=1
.ends mirror_nmos_w9_l6_r2_o2

.subckt pair_pmos_w18p75_l1p5_u4_cc DA DB GA GB S B
XA1 DA GA S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XB1 DB GB S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XB2 DB GB S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XA2 DA GA S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XB3 DB GB S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XA3 DA GA S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XA4 DA GA S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XB4 DB GB S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XD1 S S S B sg13_hv_pmos w=18.75u l=1.5u ng=1
XD2 S S S B sg13_hv_pmos w=18.75u l=1.5u ng=1
XD3 S S S B sg13_hv_pmos w=18.75u l=1.5u ng=1
XD4 S S S B sg13_hv_pmos w=18.75u l=1.5u ng=1
.ends pair_pmos_w18p75_l1p5_u4_cc

.subckt nmos_hv_w1_l0p5_f2 D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.5u ng=2
.ends nmos_hv_w1_l0p5_f2

.subckt nmos_hv_w1_l0p5_f2_ring D G S B
X1 D G S B nmos_hv_w1_l0p5_f2
.ends nmos_hv_w1_l0p5_f2_ring

.subckt nmos_hv_w26_l0p5_f4 D G S B
XM1 D G S B sg13_hv_nmos w=26u l=0.5u ng=4
.ends nmos_hv_w26_l0p5_f4

.subckt nmos_hv_w26_l0p5_f4_ring D G S B
X1 D G S B nmos_hv_w26_l0p5_f4
.ends nmos_hv_w26_l0p5_f4_ring

.subckt rppd_w1_l11_s4 A B SUB
XR1 A N1 SUB rppd w=1u l=11u
XR2 N1 N2 SUB rppd w=1u l=11u
XR3 N2 N3 SUB rppd w=1u l=11u
XR4 N3 B SUB rppd w=1u l=11u
.ends rppd_w1_l11_s4

.subckt mim_w30_l30 TOP BOT
XC1 TOP BOT cap_cmim w=30u l=30u
.ends mim_w30_l30

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
X1 IBIAS PDB VDD VDD pmos_hv_w1_l0p5_f2_ring
X2 IBIAS TAIL OUT VDD VDD mirror_pmos_w2_l1_r1_o3x13
X3 D1 X VSS VSS mirror_nmos_w9_l6_r2_o2
X4 D1 X INN INP TAIL TAIL pair_pmos_w18p75_l1p5_u4_cc
X5 X PD VSS VSS nmos_hv_w1_l0p5_f2_ring
X6 OUT X VSS VSS nmos_hv_w26_l0p5_f4_ring
X7 X XR VSS rppd_w1_l11_s4
X8 XR OUT mim_w30_l30
.ends amplifier

.subckt nmos_hv_w1_l0p45_f1 D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.45u ng=1
.ends nmos_hv_w1_l0p45_f1

.subckt nmos_hv_w1_l0p45_f1_ring D G S B
X1 D G S B nmos_hv_w1_l0p45_f1
.ends nmos_hv_w1_l0p45_f1_ring

.subckt pmos_hv_w1_l0p45_f1 D G S B
XM1 D G S B sg13_hv_pmos w=1u l=0.45u ng=1
.ends pmos_hv_w1_l0p45_f1

.subckt pmos_hv_w1_l0p45_f1_ring D G S B
X1 D G S B pmos_hv_w1_l0p45_f1
.ends pmos_hv_w1_l0p45_f1_ring

.subckt tgate_hv_n1x0p45_p1x0p45 A B EN ENB VDD VSS
XN B EN A VSS nmos_hv_w1_l0p45_f1_ring
XP B ENB A VDD pmos_hv_w1_l0p45_f1_ring
.ends tgate_hv_n1x0p45_p1x0p45

.subckt nmos_hv_w0p3_l0p45_f1 D G S B
XM1 D G S B sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends nmos_hv_w0p3_l0p45_f1

.subckt nmos_hv_w0p3_l0p45_f1_ring D G S B
X1 D G S B nmos_hv_w0p3_l0p45_f1
.ends nmos_hv_w0p3_l0p45_f1_ring

.subckt pmos_hv_w0p3_l0p45_f1 D G S B
XM1 D G S B sg13_hv_pmos w=0.3u l=0.45u ng=1
.ends pmos_hv_w0p3_l0p45_f1

.subckt pmos_hv_w0p3_l0p45_f1_ring D G S B
X1 D G S B pmos_hv_w0p3_l0p45_f1
.ends pmos_hv_w0p3_l0p45_f1_ring

.subckt tgate_hv_n0p3x0p45_p0p3x0p45 A B EN ENB VDD VSS
XN B EN A VSS nmos_hv_w0p3_l0p45_f1_ring
XP B ENB A VDD pmos_hv_w0p3_l0p45_f1_ring
.ends tgate_hv_n0p3x0p45_p0p3x0p45

.subckt mirror_pmos_w2_l2_r1_o1 IN OUT1 S B
XR1 IN IN S B sg13_hv_pmos w=4u l=2u ng=2
XO1_1 OUT1 IN S B sg13_hv_pmos w=4u l=2u ng=2
XD1 S S S B sg13_hv_pmos w=2u l=2u ng=1
XD2 S S S B sg13_hv_pmos w=2u l=2u ng=1
.ends mirror_pmos_w2_l2_r1_o1

.subckt pmos_hv_w0p3_l20_f1 D G S B
XM1 D G S B sg13_hv_pmos w=0.3u l=20u ng=1
.ends pmos_hv_w0p3_l20_f1

.subckt pmos_hv_w0p3_l20_f1_ring D G S B
X1 D G S B pmos_hv_w0p3_l20_f1
.ends pmos_hv_w0p3_l20_f1_ring

.subckt mirror_nmos_w4_l2_r1_o2x1 IN OUT1 OUT2 S B
XO1_1 OUT1 IN S B sg13_hv_nmos w=8u l=2u ng=2
XR1 IN IN S B sg13_hv_nmos w=8u l=2u ng=2
XO2_1 OUT2 IN S B sg13_hv_nmos w=8u l=2u ng=2
XO1_2 OUT1 IN S B sg13_hv_nmos w=8u l=2u ng=2
XD1 S S S B sg13_hv_nmos w=4u l=2u ng=1
XD2 S S S B sg13_hv_nmos w=4u l=2u ng=1
.ends mirror_nmos_w4_l2_r1_o2x1

.subckt nmos_hv_w32_l2_f8 D G S B
XM1 D G S B sg13_hv_nmos w=32u l=2u ng=8
.ends nmos_hv_w32_l2_f8

.subckt nmos_hv_w32_l2_f8_ring D G S B
X1 D G S B nmos_hv_w32_l2_f8
.ends nmos_hv_w32_l2_f8_ring

.subckt rppd_w0p5_l9_s4 A B SUB
XR1 A N1 SUB rppd w=0.5u l=9u
XR2 N1 N2 SUB rppd w=0.5u l=9u
XR3 N2 N3 SUB rppd w=0.5u l=9u
XR4 N3 B SUB rppd w=0.5u l=9u
.ends rppd_w0p5_l9_s4

.subckt bias IBIAS PD PDB VDD VSS
X1 VP PDB VDD VDD pmos_hv_w1_l0p5_f2_ring
X2 VP VN VDD VDD mirror_pmos_w2_l2_r1_o1
X3 SX PD VDD VDD pmos_hv_w0p3_l20_f1_ring
X4 VN IBIAS SX VSS VSS mirror_nmos_w4_l2_r1_o2x1
X5 VP VN RS VSS nmos_hv_w32_l2_f8_ring
X6 RS VSS VSS rppd_w0p5_l9_s4
X7 VP SX SN VSS nmos_hv_w1_l0p5_f2_ring
X8 SN PDB VSS VSS nmos_hv_w1_l0p5_f2_ring
X9 VN PD VSS VSS nmos_hv_w1_l0p5_f2_ring
X10 SX PD VSS VSS nmos_hv_w1_l0p5_f2_ring
.ends bias

.subckt nmos_hv_w0p6_l0p45_f2 D G S B
XM1 D G S B sg13_hv_nmos w=0.6u l=0.45u ng=2
.ends nmos_hv_w0p6_l0p45_f2

.subckt pmos_hv_w1p2_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=1.2u l=0.45u ng=2
.ends pmos_hv_w1p2_l0p45_f2

.subckt inv_x1 A Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w0p6_l0p45_f2
XP1 Y A VDD VDD pmos_hv_w1p2_l0p45_f2
.ends inv_x1

.subckt nmos_hv_w1p2_l0p45_f2 D G S B
XM1 D G S B sg13_hv_nmos w=1.2u l=0.45u ng=2
.ends nmos_hv_w1p2_l0p45_f2

.subckt pmos_hv_w2p4_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=2.4u l=0.45u ng=2
.ends pmos_hv_w2p4_l0p45_f2

.subckt inv_x2 A Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w1p2_l0p45_f2
XP1 Y A VDD VDD pmos_hv_w2p4_l0p45_f2
.ends inv_x2

.subckt nmos_hv_w0p6_l1p8_f2 D G S B
XM1 D G S B sg13_hv_nmos w=0.6u l=1.8u ng=2
.ends nmos_hv_w0p6_l1p8_f2

.subckt pmos_hv_w0p6_l1p8_f2 D G S B
XM1 D G S B sg13_hv_pmos w=0.6u l=1.8u ng=2
.ends pmos_hv_w0p6_l1p8_f2

.subckt inv_delay A Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w0p6_l1p8_f2
XP1 Y A VDD VDD pmos_hv_w0p6_l1p8_f2
.ends inv_delay

.subckt nand2 A B Y VDD VSS
XN1 Y A X VSS nmos_hv_w1p2_l0p45_f2
XN2 X B VSS VSS nmos_hv_w1p2_l0p45_f2
XP1 Y A VDD VDD pmos_hv_w1p2_l0p45_f2
XP2 Y B VDD VDD pmos_hv_w1p2_l0p45_f2
.ends nand2

.subckt nor2 A B Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w0p6_l0p45_f2
XN2 Y B VSS VSS nmos_hv_w0p6_l0p45_f2
XP1 X A VDD VDD pmos_hv_w2p4_l0p45_f2
XP2 Y B X VDD pmos_hv_w2p4_l0p45_f2
.ends nor2

.subckt pmos_hv_w0p6_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=0.6u l=0.45u ng=2
.ends pmos_hv_w0p6_l0p45_f2

.subckt dff_set D CK SET Q VDD VSS
XN1 CKN CK VSS VSS nmos_hv_w0p6_l0p45_f2
XP1 CKN CK VDD VDD pmos_hv_w1p2_l0p45_f2
XN2 SETN SET VSS VSS nmos_hv_w0p6_l0p45_f2
XP2 SETN SET VDD VDD pmos_hv_w1p2_l0p45_f2
XN3 M3 M2 VSS VSS nmos_hv_w0p6_l0p45_f2
XP3 M3 M2 VDD VDD pmos_hv_w1p2_l0p45_f2
XN4 M1 CK D VSS nmos_hv_w0p6_l0p45_f2
XP4 M1 CKN D VDD pmos_hv_w0p6_l0p45_f2
XN5 M2 M1 VSS VSS nmos_hv_w0p6_l0p45_f2
XN6 M2 SET VSS VSS nmos_hv_w0p6_l0p45_f2
XP5 MP SET VDD VDD pmos_hv_w2p4_l0p45_f2
XP6 M2 M1 MP VDD pmos_hv_w2p4_l0p45_f2
XN7 M1 CKN M3 VSS nmos_hv_w0p6_l0p45_f2
XP7 M1 CK M3 VDD pmos_hv_w0p6_l0p45_f2
XN8 S1 CKN M2 VSS nmos_hv_w0p6_l0p45_f2
XP8 S1 CK M2 VDD pmos_hv_w0p6_l0p45_f2
XN9 Q S1 SN VSS nmos_hv_w1p2_l0p45_f2
XN10 SN SETN VSS VSS nmos_hv_w1p2_l0p45_f2
XP9 Q S1 VDD VDD pmos_hv_w1p2_l0p45_f2
XP10 Q SETN VDD VDD pmos_hv_w1p2_l0p45_f2
XN11 S2 Q VSS VSS nmos_hv_w0p6_l0p45_f2
XP11 S2 Q VDD VDD pmos_hv_w1p2_l0p45_f2
XN12 S1 CK S2 VSS nmos_hv_w0p6_l0p45_f2
XP12 S1 CKN S2 VDD pmos_hv_w0p6_l0p45_f2
.ends dff_set

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
X1 PD PDB VDD VSS inv_x1
X2 CLK PDB CKIN VDD VSS nand2
X3 CKIN CKI VDD VSS inv_x1
X4 RST PD SETN VDD VSS nor2
X5 SETN SET VDD VSS inv_x1
X6 SET CKI SET Q VDD VSS dff_set
X7 Q RSTIB VDD VSS inv_x2
X8 RSTIB RSTI VDD VSS inv_x2
X9 CKIN RSTI X VDD VSS nor2
X10 X XN VDD VSS inv_x1
X11 X F2 N1 VDD VSS nor2
X12 N1 P1EB VDD VSS inv_x2
X13 P1EB P1E VDD VSS inv_x2
X14 P1E C1 VDD VSS inv_delay
X15 C1 D1 VDD VSS inv_delay
X16 D1 P1B VDD VSS inv_x2
X17 P1B P1 VDD VSS inv_x2
X18 P1 E1 VDD VSS inv_delay
X19 E1 F1 VDD VSS inv_delay
X20 XN F1 N2 VDD VSS nor2
X21 N2 P2EB VDD VSS inv_x2
X22 P2EB P2E VDD VSS inv_x2
X23 P2E C2 VDD VSS inv_delay
X24 C2 D2 VDD VSS inv_delay
X25 D2 P2B VDD VSS inv_x2
X26 P2B P2 VDD VSS inv_x2
X27 P2 E2 VDD VSS inv_delay
X28 E2 F2 VDD VSS inv_delay
.ends clock_generator

.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
Xarray A B SUM OUT VSS cap_array_u3_29x18_cs2_d8
Xamp VL SUM OUT IBIAS PD PDB VDD VSS amplifier
Xclamp OUT PD VSS VSS nmos_hv_w1_l0p5_f2_ring
Xreset SUM OUT RSTI RSTIB VDD VSS tgate_hv_n1x0p45_p1x0p45
Xs1 VH A P1 P1B VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
Xs2 VL A P2 P2B VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
Xs3 VL B P1E P1EB VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
Xs4 SUM B P2E P2EB VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
Xbias IBIAS PD PDB VDD VSS bias
Xclock CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS clock_generator
.ends ramp_gen
